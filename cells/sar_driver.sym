v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn"
template="name=x1 wn=0.3u"
}
V {}
S {}
E {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 -20 -20 -20 20 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=in dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=out dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vref dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@symname} -20 -40 0 0 0.2 0.2 {}
T {@name} -20 25 0 0 0.2 0.2 {}
