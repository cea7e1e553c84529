v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Regulator rail driver} 0 -120 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=gate}
C {iopin.sym} -200 40 0 0 {name=p2 lab=rail}
C {iopin.sym} -200 80 0 0 {name=p3 lab=ibias}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=RG
W=1
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 70 0 0 {name=l100 sig_type=std_logic lab=gate}
C {lab_pin.sym} 200 130 0 0 {name=l101 sig_type=std_logic lab=gf}
C {lab_pin.sym} 180 100 0 0 {name=l102 sig_type=std_logic lab=vss}
T {gate filter resistor, pole far above the crossover} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 100 0 0 {name=CG model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 70 0 0 {name=l103 sig_type=std_logic lab=gf}
C {lab_pin.sym} 560 130 0 0 {name=l104 sig_type=std_logic lab=vss}
T {gate filter capacitor} 600 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 920 100 0 0 {name=MF
W=400
L=0.9
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X
}
C {lab_pin.sym} 940 70 2 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 100 0 0 {name=l106 sig_type=std_logic lab=gf}
C {lab_pin.sym} 940 130 2 0 {name=l107 sig_type=std_logic lab=rail}
C {lab_pin.sym} 940 100 2 0 {name=l108 sig_type=std_logic lab=vss}
T {native follower, gate at most 2.65 V at 2.5 mA, ss_hot} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 100 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 1280 70 0 0 {name=l109 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1280 130 0 0 {name=l110 sig_type=std_logic lab=vss}
T {rail decap, follower pole above 5x crossover at light load} 1320 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 100 0 0 {name=MNB
W=5
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1660 70 2 0 {name=l111 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 100 0 0 {name=l112 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1660 130 2 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 100 2 0 {name=l114 sig_type=std_logic lab=vss}
T {bleed mirror diode, 10 uA} 1680 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 100 0 0 {name=MNL
W=5
L=2
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2020 70 2 0 {name=l115 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1980 100 0 0 {name=l116 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2020 130 2 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 100 2 0 {name=l118 sig_type=std_logic lab=vss}
T {bleed sink, 20 units for 0.2 mA} 2040 140 0 0 0.2 0.2 {}
C {capa.sym} 200 340 0 0 {name=Cwire_gate
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 310 0 0 {name=l119 sig_type=std_logic lab=gate}
C {lab_pin.sym} 200 370 0 0 {name=l120 sig_type=std_logic lab=vss}
T {estimated wire load} 240 380 0 0 0.2 0.2 {}
