v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 -40 50 {}
L 4 -40 -50 40 0 {}
L 4 -40 50 40 0 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inp dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=inn dir=in}
B 5 -62.5 42.5 -57.5 47.5 {name=clk dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=outp dir=out}
B 5 57.5 7.5 62.5 12.5 {name=outn dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 -60 45 -40 45 {}
L 4 20 -10 60 -10 {}
L 4 20 10 60 10 {}
L 4 0 -60 0 -25 {}
L 4 0 25 0 60 {}
T {+} -35 -28 0 0 0.2 0.2 {}
T {-} -35 12 0 0 0.2 0.2 {}
T {@symname} -30 55 0 0 0.2 0.2 {}
T {@name} 10 -50 0 0 0.2 0.2 {}
