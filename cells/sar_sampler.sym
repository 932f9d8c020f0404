v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vin dir=in}
L 4 -80 -20 -60 -20 {}
T {vin} -55 -26 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=top dir=inout}
L 4 60 0 80 0 {}
T {top} 30 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=sample dir=in}
L 4 -80 20 -60 20 {}
T {sample} -55 14 0 0 0.15 0.15 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vref dir=inout}
L 4 -20 -80 -20 -60 {}
T {vref} -30 -55 0 0 0.15 0.15 {}
B 5 17.5 -82.5 22.5 -77.5 {name=vdda dir=inout}
L 4 20 -80 20 -60 {}
T {vdda} 10 -55 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} -8 45 0 0 0.15 0.15 {}
T {@symname} -60 -80 0 0 0.2 0.2 {}
T {@name} -60 65 0 0 0.2 0.2 {}
