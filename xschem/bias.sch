v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias currents} 0 -120 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=ib_amp_a}
C {iopin.sym} -200 40 0 0 {name=p2 lab=ib_amp_b}
C {iopin.sym} -200 80 0 0 {name=p3 lab=ib_bleed_a}
C {iopin.sym} -200 120 0 0 {name=p4 lab=ib_bleed_b}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=RR1
W=1
L=135
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 70 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 130 0 0 {name=l101 sig_type=std_logic lab=r1}
C {lab_pin.sym} 180 100 0 0 {name=l102 sig_type=std_logic lab=vss}
T {reference resistor, 10 uA at 3.3 V} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 100 0 0 {name=RR2
W=1
L=135
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 70 0 0 {name=l103 sig_type=std_logic lab=r1}
C {lab_pin.sym} 560 130 0 0 {name=l104 sig_type=std_logic lab=r2}
C {lab_pin.sym} 540 100 0 0 {name=l105 sig_type=std_logic lab=vss}
T {reference resistor, 10 uA at 3.3 V} 600 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 100 0 0 {name=RR3
W=1
L=135
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 70 0 0 {name=l106 sig_type=std_logic lab=r2}
C {lab_pin.sym} 920 130 0 0 {name=l107 sig_type=std_logic lab=r3}
C {lab_pin.sym} 900 100 0 0 {name=l108 sig_type=std_logic lab=vss}
T {reference resistor, 10 uA at 3.3 V} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 100 0 0 {name=RR4
W=1
L=135
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1280 70 0 0 {name=l109 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1280 130 0 0 {name=l110 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1260 100 0 0 {name=l111 sig_type=std_logic lab=vss}
T {reference resistor, 10 uA at 3.3 V} 1320 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 100 0 0 {name=RR5
W=1
L=135
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1640 70 0 0 {name=l112 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1640 130 0 0 {name=l113 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1620 100 0 0 {name=l114 sig_type=std_logic lab=vss}
T {reference resistor, 10 uA at 3.3 V} 1680 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 100 0 0 {name=MNR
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
C {lab_pin.sym} 2020 70 2 0 {name=l115 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1980 100 0 0 {name=l116 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2020 130 2 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 100 2 0 {name=l118 sig_type=std_logic lab=vss}
T {reference diode} 2040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 340 0 0 {name=MNA
W=4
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
C {lab_pin.sym} 220 310 2 0 {name=l119 sig_type=std_logic lab=ib_amp_a}
C {lab_pin.sym} 180 340 0 0 {name=l120 sig_type=std_logic lab=nref}
C {lab_pin.sym} 220 370 2 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 340 2 0 {name=l122 sig_type=std_logic lab=vss}
T {sinks 8 uA from op-amp A} 240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 340 0 0 {name=MNB
W=9.5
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
C {lab_pin.sym} 580 310 2 0 {name=l123 sig_type=std_logic lab=ib_amp_b}
C {lab_pin.sym} 540 340 0 0 {name=l124 sig_type=std_logic lab=nref}
C {lab_pin.sym} 580 370 2 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 340 2 0 {name=l126 sig_type=std_logic lab=vss}
T {sinks 19 uA from op-amp B, whose loop has half the feedback factor} 600 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 340 0 0 {name=MNP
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
C {lab_pin.sym} 940 310 2 0 {name=l127 sig_type=std_logic lab=pref}
C {lab_pin.sym} 900 340 0 0 {name=l128 sig_type=std_logic lab=nref}
C {lab_pin.sym} 940 370 2 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 340 2 0 {name=l130 sig_type=std_logic lab=vss}
T {feeds the PMOS diode} 960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 340 0 0 {name=MPR
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1300 370 2 0 {name=l131 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1260 340 0 0 {name=l132 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1300 310 2 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 340 2 0 {name=l134 sig_type=std_logic lab=vdd}
T {PMOS diode} 1320 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 340 0 0 {name=MPA
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1660 370 2 0 {name=l135 sig_type=std_logic lab=ib_bleed_a}
C {lab_pin.sym} 1620 340 0 0 {name=l136 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1660 310 2 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 340 2 0 {name=l138 sig_type=std_logic lab=vdd}
T {sources 10 uA into bleed A} 1680 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 340 0 0 {name=MPB
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2020 370 2 0 {name=l139 sig_type=std_logic lab=ib_bleed_b}
C {lab_pin.sym} 1980 340 0 0 {name=l140 sig_type=std_logic lab=pref}
C {lab_pin.sym} 2020 310 2 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 340 2 0 {name=l142 sig_type=std_logic lab=vdd}
T {sources 10 uA into bleed B} 2040 380 0 0 0.2 0.2 {}
