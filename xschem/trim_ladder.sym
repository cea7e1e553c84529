v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -80 130 -80 {}
L 4 130 -80 130 80 {}
L 4 130 80 -130 80 {}
L 4 -130 80 -130 -80 {}
L 4 -150 -40 -130 -40 {}
L 4 150 -40 130 -40 {}
L 4 -150 0 -130 0 {}
L 4 -150 40 -130 40 {}
L 4 150 40 130 40 {}
L 7 -150 0 -130 0 {bus=true}
B 5 -152.5 -42.5 -147.5 -37.5 {name=top dir=inout}
B 5 147.5 -42.5 152.5 -37.5 {name=tap dir=out}
B 5 -152.5 -2.5 -147.5 2.5 {name=sel[15:0] dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=vss dir=inout}
B 5 147.5 37.5 152.5 42.5 {name=inject dir=inout}
T {top} -125 -44 0 0 0.2 0.2 {}
T {tap} 125 -44 0 1 0.2 0.2 {}
T {sel[15:0]} -125 -4 0 0 0.2 0.2 {}
T {vss} -125 36 0 0 0.2 0.2 {}
T {inject} 125 36 0 1 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.2 0.2 {}
T {@name} 135 -95 0 0 0.2 0.2 {}
