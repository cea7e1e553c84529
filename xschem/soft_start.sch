v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference soft start} 0 -120 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=RDT1
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 70 0 0 {name=l400 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 130 0 0 {name=l401 sig_type=std_logic lab=t1}
C {lab_pin.sym} 180 100 0 0 {name=l402 sig_type=std_logic lab=vss}
T {detector divider, top} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 100 0 0 {name=RDT2
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 70 0 0 {name=l403 sig_type=std_logic lab=t1}
C {lab_pin.sym} 560 130 0 0 {name=l404 sig_type=std_logic lab=t2}
C {lab_pin.sym} 540 100 0 0 {name=l405 sig_type=std_logic lab=vss}
T {detector divider, top} 600 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 100 0 0 {name=RDT3
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 70 0 0 {name=l406 sig_type=std_logic lab=t2}
C {lab_pin.sym} 920 130 0 0 {name=l407 sig_type=std_logic lab=t3}
C {lab_pin.sym} 900 100 0 0 {name=l408 sig_type=std_logic lab=vss}
T {detector divider, top} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 100 0 0 {name=RDT4
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1280 70 0 0 {name=l409 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1280 130 0 0 {name=l410 sig_type=std_logic lab=det}
C {lab_pin.sym} 1260 100 0 0 {name=l411 sig_type=std_logic lab=vss}
T {detector divider, top} 1320 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 100 0 0 {name=RDB1
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1640 70 0 0 {name=l412 sig_type=std_logic lab=det}
C {lab_pin.sym} 1640 130 0 0 {name=l413 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1620 100 0 0 {name=l414 sig_type=std_logic lab=vss}
T {detector divider, bottom} 1680 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 100 0 0 {name=RDB2
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 70 0 0 {name=l415 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2000 130 0 0 {name=l416 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1980 100 0 0 {name=l417 sig_type=std_logic lab=vss}
T {detector divider, bottom} 2040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 340 0 0 {name=RDB3
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 310 0 0 {name=l418 sig_type=std_logic lab=b2}
C {lab_pin.sym} 200 370 0 0 {name=l419 sig_type=std_logic lab=b3}
C {lab_pin.sym} 180 340 0 0 {name=l420 sig_type=std_logic lab=vss}
T {detector divider, bottom} 240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 340 0 0 {name=RDB4
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 310 0 0 {name=l421 sig_type=std_logic lab=b3}
C {lab_pin.sym} 560 370 0 0 {name=l422 sig_type=std_logic lab=b4}
C {lab_pin.sym} 540 340 0 0 {name=l423 sig_type=std_logic lab=vss}
T {detector divider, bottom} 600 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 340 0 0 {name=RDB5
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 310 0 0 {name=l424 sig_type=std_logic lab=b4}
C {lab_pin.sym} 920 370 0 0 {name=l425 sig_type=std_logic lab=b5}
C {lab_pin.sym} 900 340 0 0 {name=l426 sig_type=std_logic lab=vss}
T {detector divider, bottom} 960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 340 0 0 {name=RDB6
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1280 310 0 0 {name=l427 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1280 370 0 0 {name=l428 sig_type=std_logic lab=b6}
C {lab_pin.sym} 1260 340 0 0 {name=l429 sig_type=std_logic lab=vss}
T {detector divider, bottom} 1320 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 340 0 0 {name=RDB7
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1640 310 0 0 {name=l430 sig_type=std_logic lab=b6}
C {lab_pin.sym} 1640 370 0 0 {name=l431 sig_type=std_logic lab=b7}
C {lab_pin.sym} 1620 340 0 0 {name=l432 sig_type=std_logic lab=vss}
T {detector divider, bottom} 1680 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 340 0 0 {name=RDB8
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 310 0 0 {name=l433 sig_type=std_logic lab=b7}
C {lab_pin.sym} 2000 370 0 0 {name=l434 sig_type=std_logic lab=b8}
C {lab_pin.sym} 1980 340 0 0 {name=l435 sig_type=std_logic lab=vss}
T {detector divider, bottom} 2040 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2360 340 0 0 {name=RDB9
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2360 310 0 0 {name=l436 sig_type=std_logic lab=b8}
C {lab_pin.sym} 2360 370 0 0 {name=l437 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 340 0 0 {name=l438 sig_type=std_logic lab=vss}
T {detector divider, bottom} 2400 380 0 0 0.2 0.2 {}
T {Thirteen equal units, nine below det, put the rising trip near 2.5 V at tt and below 2.9 V at fs, 85 C with low R. MPY shorts RDT1 once released, which lowers the falling trip by about 0.2 V} 2400 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 580 0 0 {name=MN1
W=1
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
C {lab_pin.sym} 580 550 2 0 {name=l139 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 580 0 0 {name=l140 sig_type=std_logic lab=det}
C {lab_pin.sym} 580 610 2 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 580 2 0 {name=l142 sig_type=std_logic lab=vss}
T {Sized with RL so the trip current sits near the zero-temperature-coefficient point, which halves the spread of the trip over process and temperature} 600 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 580 0 0 {name=MN2
W=1
L=1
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
C {lab_pin.sym} 1300 550 2 0 {name=l147 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1260 580 0 0 {name=l148 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1300 610 2 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 580 2 0 {name=l150 sig_type=std_logic lab=vss}
T {buffer inverter} 1320 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 580 0 0 {name=MP2
W=2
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
C {lab_pin.sym} 1660 610 2 0 {name=l151 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1620 580 0 0 {name=l152 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1660 550 2 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 580 2 0 {name=l154 sig_type=std_logic lab=vdd}
T {buffer inverter} 1680 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 580 0 0 {name=RH
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 550 0 0 {name=l155 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2000 610 0 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 580 0 0 {name=l158 sig_type=std_logic lab=vss}
T {pull-down in place of an NMOS, whose kit noise model goes NaN when fully on} 2040 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 820 0 0 {name=MP3
W=2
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
C {lab_pin.sym} 220 850 2 0 {name=l159 sig_type=std_logic lab=hold}
C {lab_pin.sym} 180 820 0 0 {name=l160 sig_type=std_logic lab=n2}
C {lab_pin.sym} 220 790 2 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 820 2 0 {name=l162 sig_type=std_logic lab=vdd}
T {buffer inverter} 240 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 820 0 0 {name=MNH
W=2
L=1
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
C {lab_pin.sym} 580 790 2 0 {name=l163 sig_type=std_logic lab=out}
C {lab_pin.sym} 540 820 0 0 {name=l164 sig_type=std_logic lab=hold}
C {lab_pin.sym} 580 850 2 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 820 2 0 {name=l166 sig_type=std_logic lab=vss}
T {holds the reference at vss below the trip} 600 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 820 0 0 {name=MNS
W=4
L=1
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
C {lab_pin.sym} 940 790 2 0 {name=l167 sig_type=std_logic lab=in}
C {lab_pin.sym} 900 820 0 0 {name=l168 sig_type=std_logic lab=n2}
C {lab_pin.sym} 940 850 2 0 {name=l169 sig_type=std_logic lab=s0}
C {lab_pin.sym} 940 820 2 0 {name=l170 sig_type=std_logic lab=vss}
T {opens the filter until the trip, so vtune cannot precharge it} 960 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 820 0 0 {name=RS1
W=1
L=137
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1280 790 0 0 {name=l171 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1280 850 0 0 {name=l172 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1260 820 0 0 {name=l173 sig_type=std_logic lab=vss}
T {filter resistor, about 3 us with CS} 1320 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 820 0 0 {name=RS2
W=1
L=137
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1640 790 0 0 {name=l174 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1640 850 0 0 {name=l175 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1620 820 0 0 {name=l176 sig_type=std_logic lab=vss}
T {filter resistor, about 3 us with CS} 1680 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 820 0 0 {name=RS3
W=1
L=137
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 790 0 0 {name=l177 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2000 850 0 0 {name=l178 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1980 820 0 0 {name=l179 sig_type=std_logic lab=vss}
T {filter resistor, about 3 us with CS} 2040 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1060 0 0 {name=RS4
W=1
L=137
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1030 0 0 {name=l180 sig_type=std_logic lab=s3}
C {lab_pin.sym} 200 1090 0 0 {name=l181 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 1060 0 0 {name=l182 sig_type=std_logic lab=vss}
T {filter resistor, about 3 us with CS} 240 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1060 0 0 {name=CS model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 560 1030 0 0 {name=l183 sig_type=std_logic lab=out}
C {lab_pin.sym} 560 1090 0 0 {name=l184 sig_type=std_logic lab=vss}
T {filter capacitor} 600 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 580 0 0 {name=RL
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 550 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 610 0 0 {name=l144 sig_type=std_logic lab=n1}
C {lab_pin.sym} 900 580 0 0 {name=l145 sig_type=std_logic lab=vss}
T {resistor load, so n1 follows vdd from 0 V and the detector reads "not ready" before any device turns on} 960 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1300 0 0 {name=RN2
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1270 0 0 {name=l190 sig_type=std_logic lab=n2}
C {lab_pin.sym} 200 1330 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1300 0 0 {name=l192 sig_type=std_logic lab=vss}
T {holds the release low while vdd is below the inverters' thresholds} 240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 1300 0 0 {name=MPY
W=2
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
C {lab_pin.sym} 580 1330 2 0 {name=l193 sig_type=std_logic lab=t1}
C {lab_pin.sym} 540 1300 0 0 {name=l194 sig_type=std_logic lab=hold}
C {lab_pin.sym} 580 1270 2 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1300 2 0 {name=l196 sig_type=std_logic lab=vdd}
T {Shorts the top divider unit once released, so vdd must fall about 0.2 V below the rising trip before the reference is held again} 600 1340 0 0 0.2 0.2 {}
