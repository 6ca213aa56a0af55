v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@name @@IN @@EN @@OUT @@VDDP @@VSS sae_delay"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -20 -30 20 {}
L 4 -30 -20 30 -20 {}
L 4 30 -20 30 20 {}
L 4 -30 20 30 20 {}
L 4 -50 0 -30 0 {}
L 4 -50 10 -30 10 {}
L 4 30 0 50 0 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 5 -52.5 -2.5 -47.5 2.5 {name=IN dir=in}
B 5 -52.5 7.5 -47.5 12.5 {name=EN dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=OUT dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDDP dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@name} -25 -15 0 0 0.2 0.2 {}
T {sae_delay} -25 0 0 0 0.2 0.2 {}
