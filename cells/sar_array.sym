v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 200 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=bot8 dir=in}
L 4 -80 0 -60 0 {}
T {bot8} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=bot7 dir=in}
L 4 -80 20 -60 20 {}
T {bot7} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=bot6 dir=in}
L 4 -80 40 -60 40 {}
T {bot6} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=bot5 dir=in}
L 4 -80 60 -60 60 {}
T {bot5} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=bot4 dir=in}
L 4 -80 80 -60 80 {}
T {bot4} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=bot3 dir=in}
L 4 -80 100 -60 100 {}
T {bot3} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=bot2 dir=in}
L 4 -80 120 -60 120 {}
T {bot2} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=bot1 dir=in}
L 4 -80 140 -60 140 {}
T {bot1} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=bot0 dir=in}
L 4 -80 160 -60 160 {}
T {bot0} -55 154 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=top dir=inout}
L 4 60 0 80 0 {}
T {top} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vref dir=inout}
L 4 60 20 80 20 {}
T {vref} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
L 4 60 40 80 40 {}
T {vss} 55 34 0 1 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 205 0 0 0.2 0.2 {}
