v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller op-amp} 0 -120 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} -200 40 0 0 {name=p2 lab=in_n}
C {opin.sym} -200 80 0 0 {name=p3 lab=out}
C {iopin.sym} -200 120 0 0 {name=p4 lab=ibias}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 100 0 0 {name=MPB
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
C {lab_pin.sym} 220 130 2 0 {name=l100 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 180 100 0 0 {name=l101 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 70 2 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 100 2 0 {name=l103 sig_type=std_logic lab=vdd}
T {bias diode, 10 uA unit, Vov near 0.18 V} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 100 0 0 {name=MPT
W=20
L=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 580 130 2 0 {name=l104 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 100 0 0 {name=l105 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 580 70 2 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 100 2 0 {name=l107 sig_type=std_logic lab=vdd}
T {tail 8 units, Vds headroom at 1.2 V input and 3.0 V} 600 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 100 0 0 {name=MP1
W=320
L=2
nf=16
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
C {lab_pin.sym} 940 130 2 0 {name=l108 sig_type=std_logic lab=x}
C {lab_pin.sym} 900 100 0 0 {name=l109 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 940 70 2 0 {name=l110 sig_type=std_logic lab=tail}
C {lab_pin.sym} 940 100 2 0 {name=l111 sig_type=std_logic lab=tail}
T {input pair, 320/2 for an offset of about 0.63 mV sigma. Its 0.6 pF loads the ladder tap, which Cfeed of the ladder allows for} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 100 0 0 {name=MP2
W=320
L=2
nf=16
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
C {lab_pin.sym} 1300 130 2 0 {name=l112 sig_type=std_logic lab=a}
C {lab_pin.sym} 1260 100 0 0 {name=l113 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1300 70 2 0 {name=l114 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1300 100 2 0 {name=l115 sig_type=std_logic lab=tail}
T {input pair, matched to MP1} 1320 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 100 0 0 {name=MN3
W=80
L=4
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
C {lab_pin.sym} 1660 70 2 0 {name=l116 sig_type=std_logic lab=a}
C {lab_pin.sym} 1620 100 0 0 {name=l117 sig_type=std_logic lab=a}
C {lab_pin.sym} 1660 130 2 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 100 2 0 {name=l119 sig_type=std_logic lab=vss}
T {mirror diode, 80/4 for matching and gain} 1680 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 100 0 0 {name=MN4
W=80
L=4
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
C {lab_pin.sym} 2020 70 2 0 {name=l120 sig_type=std_logic lab=x}
C {lab_pin.sym} 1980 100 0 0 {name=l121 sig_type=std_logic lab=a}
C {lab_pin.sym} 2020 130 2 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 100 2 0 {name=l123 sig_type=std_logic lab=vss}
T {mirror output, matched to MN3} 2040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 340 0 0 {name=MN5
W=60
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
C {lab_pin.sym} 220 310 2 0 {name=l124 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 340 0 0 {name=l125 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 370 2 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 340 2 0 {name=l127 sig_type=std_logic lab=vss}
T {second stage, left at 60/2 because a 120/4 copy of the mirror loaded node x and cost about 15 degrees of margin. Systematic offset stays below 0.1 mV} 240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 340 0 0 {name=MP6
W=20
L=1
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 580 370 2 0 {name=l128 sig_type=std_logic lab=out}
C {lab_pin.sym} 540 340 0 0 {name=l129 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 580 310 2 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 340 2 0 {name=l131 sig_type=std_logic lab=vdd}
T {output load 6 units, swing to vdd - 0.2 V} 600 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 340 0 0 {name=CC model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 310 0 0 {name=l132 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 370 0 0 {name=l133 sig_type=std_logic lab=z}
T {Miller capacitor, 1.6 pF for a 15 to 35 MHz loop crossover} 960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 340 0 0 {name=RZ
W=1
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1280 310 0 0 {name=l134 sig_type=std_logic lab=z}
C {lab_pin.sym} 1280 370 0 0 {name=l135 sig_type=std_logic lab=x}
C {lab_pin.sym} 1260 340 0 0 {name=l136 sig_type=std_logic lab=vss}
T {nulling resistor, 6.5 kohm puts the zero below the second-stage pole} 1320 380 0 0 0.2 0.2 {}
C {capa.sym} 1640 340 0 0 {name=Cwire_out
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1640 310 0 0 {name=l137 sig_type=std_logic lab=out}
C {lab_pin.sym} 1640 370 0 0 {name=l138 sig_type=std_logic lab=vss}
T {estimated wire load} 1680 380 0 0 0.2 0.2 {}
