v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 -40 40 40 40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 20 40 20 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=D dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=G dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=GB dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=RST dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Q dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {@name} -35 -35 0 0 0.2 0.2 {}
T {q_latch} -35 -15 0 0 0.2 0.2 {}
