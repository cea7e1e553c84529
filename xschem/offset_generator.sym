v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 60 -80 60 -80 -20 {}
T {@symname} 0 -35 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -55 0 0 0.2 0.2 {hcenter=true}
B 5 -102.5 -2.5 -97.5 2.5 {name=rail_tune dir=inout}
L 7 -100 0 -80 0 {}
T {rail_tune} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 7 80 0 100 0 {}
T {out} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
L 7 -100 40 -80 40 {}
T {vss} -75 34 0 0 0.2 0.2 {}
