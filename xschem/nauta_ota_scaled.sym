v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 110 80 110 {}
L 4 -80 -10 -80 110 {}
L 4 80 -10 80 110 {}
T {nauta_ota_scaled} -70 -30 0 0 0.2 0.2 {}
T {@name} -70 -50 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=in_p dir=in}
L 4 -100 10 -80 10 {}
T {in_p} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=in_n dir=in}
L 4 -100 30 -80 30 {}
T {in_n} -75 24 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=out_p dir=out}
L 4 80 10 100 10 {}
T {out_p} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=out_n dir=out}
L 4 80 30 100 30 {}
T {out_n} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=rail_tune dir=inout}
L 4 80 50 100 50 {}
T {rail_tune} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=rail_aux dir=inout}
L 4 80 70 100 70 {}
T {rail_aux} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=vss dir=inout}
L 4 80 90 100 90 {}
T {vss} 75 84 0 1 0.2 0.2 {}
