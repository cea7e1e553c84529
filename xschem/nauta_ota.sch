v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Nauta unit transconductor} -400 -400 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=out_n}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=rail_tune}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=rail_aux}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
T {INV1} 200 -390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MP1
L=1
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l8 sig_type=std_logic lab=rail_tune}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l9 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l10 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l11 sig_type=std_logic lab=rail_tune}
T {PMOS L 1 um keeps gm/go near 52 at ff_hot. PMOS at 3x the NMOS W/L puts the trip point near mid-rail} 390 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -170 0 0 {name=MN1
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l12 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 320 -140 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -170 0 0 {name=l14 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l15 sig_type=std_logic lab=vss}
T {NMOS L 0.5 um: its gm compression offsets the rise of f0 with swing from the falling gate capacitance, and the NMOS gate area drops to a quarter. Shorter fails gm/go 50 at ff_hot} 390 -180 0 0 0.2 0.2 {}
T {INV2} 900 -390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=MP2
L=1
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l16 sig_type=std_logic lab=rail_tune}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l17 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l18 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l19 sig_type=std_logic lab=rail_tune}
T {matches MP1} 1090 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -170 0 0 {name=MN2
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l20 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1020 -140 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -170 0 0 {name=l22 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l23 sig_type=std_logic lab=vss}
T {matches MN1} 1090 -180 0 0 0.2 0.2 {}
T {INV3} 200 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 50 0 0 {name=MP3
L=1.2
W=3.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 20 0 1 {name=l24 sig_type=std_logic lab=rail_tune}
C {devices/lab_pin.sym} 320 80 0 1 {name=l25 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 280 50 0 0 {name=l26 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 320 50 0 1 {name=l27 sig_type=std_logic lab=rail_tune}
T {L 1.2 um lifts gm/go from 43 to 52 at ff_hot. W/L 3 keeps gm at half of INV1} 390 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 180 0 0 {name=MN3
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 150 0 1 {name=l28 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 320 210 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 180 0 0 {name=l30 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 320 180 0 1 {name=l31 sig_type=std_logic lab=vss}
T {common-mode load, half of INV1 (r = 0.5)} 390 170 0 0 0.2 0.2 {}
T {INV6} 900 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 50 0 0 {name=MP6
L=1.2
W=3.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l32 sig_type=std_logic lab=rail_tune}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l33 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 980 50 0 0 {name=l34 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l35 sig_type=std_logic lab=rail_tune}
T {L 1.2 um lifts gm/go from 43 to 52 at ff_hot. W/L 3 keeps gm at half of INV1} 1090 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 180 0 0 {name=MN6
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l36 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1020 210 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 180 0 0 {name=l38 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l39 sig_type=std_logic lab=vss}
T {common-mode load, half of INV1 (r = 0.5)} 1090 170 0 0 0.2 0.2 {}
T {INV4} 200 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=MP4
L=1.2
W=3.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 0 1 {name=l40 sig_type=std_logic lab=rail_aux}
C {devices/lab_pin.sym} 320 430 0 1 {name=l41 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 280 400 0 0 {name=l42 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 320 400 0 1 {name=l43 sig_type=std_logic lab=rail_aux}
T {L 1.2 um lifts gm/go from 43 to 52 at ff_hot. W/L 3 keeps gm at half of INV1} 390 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 530 0 0 {name=MN4
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 500 0 1 {name=l44 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 320 560 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 530 0 0 {name=l46 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 320 530 0 1 {name=l47 sig_type=std_logic lab=vss}
T {negative resistance on rail_aux, half of INV1} 390 520 0 0 0.2 0.2 {}
T {INV5} 900 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=MP5
L=1.2
W=3.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l48 sig_type=std_logic lab=rail_aux}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l49 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 980 400 0 0 {name=l50 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l51 sig_type=std_logic lab=rail_aux}
T {L 1.2 um lifts gm/go from 43 to 52 at ff_hot. W/L 3 keeps gm at half of INV1} 1090 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 530 0 0 {name=MN5
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l52 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1020 560 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 530 0 0 {name=l54 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l55 sig_type=std_logic lab=vss}
T {negative resistance on rail_aux, half of INV1} 1090 520 0 0 0.2 0.2 {}
