v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tracking offset generator} 0 -120 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=rail_tune}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MPR[2:0]
W=0.5
L=1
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
C {lab_pin.sym} 220 70 2 0 {name=l101 sig_type=std_logic lab=rail_tune}
C {lab_pin.sym} 220 130 2 0 {name=l102 sig_type=std_logic lab=trip}
C {lab_pin.sym} 180 100 0 0 {name=l103 sig_type=std_logic lab=trip}
C {lab_pin.sym} 220 100 2 0 {name=l104 sig_type=std_logic lab=rail_tune}
T {replica PMOS, three in parallel for the 3:1 width ratio of the unit} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 340 0 0 {name=MNR
W=0.5
L=1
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
C {lab_pin.sym} 220 310 2 0 {name=l105 sig_type=std_logic lab=trip}
C {lab_pin.sym} 220 370 2 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 340 0 0 {name=l107 sig_type=std_logic lab=trip}
C {lab_pin.sym} 220 340 2 0 {name=l108 sig_type=std_logic lab=vss}
T {replica NMOS, L as in the unit so its threshold moves with the core} 240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 620 0 0 {name=RH[5:0]
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 590 0 0 {name=l109 sig_type=std_logic lab=rail_tune,hu[2:1],half,hl[2:1]}
C {lab_pin.sym} 200 650 0 0 {name=l110 sig_type=std_logic lab=hu[2:1],half,hl[2:1],vss}
C {lab_pin.sym} 180 620 0 0 {name=l111 sig_type=std_logic lab=vss}
T {half of rail_tune, six equal units so the ratio holds at every corner (about 5 uA)} 240 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 100 0 0 {name=MPC
W=0.5
L=1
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
C {lab_pin.sym} 720 70 2 0 {name=l112 sig_type=std_logic lab=rail_tune}
C {lab_pin.sym} 720 130 2 0 {name=l113 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 680 100 0 0 {name=l114 sig_type=std_logic lab=trip}
C {lab_pin.sym} 720 100 2 0 {name=l115 sig_type=std_logic lab=rail_tune}
T {copy of one replica PMOS, a third of the replica current} 740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 340 0 0 {name=MND[2:0]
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 310 2 0 {name=l116 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 720 370 2 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 340 0 0 {name=l118 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 720 340 2 0 {name=l119 sig_type=std_logic lab=vss}
T {tracking tail diode, four units in weak inversion so the tail needs only 0.1 V} 740 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 580 0 0 {name=MNT[1:0]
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 550 2 0 {name=l120 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 720 610 2 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 580 0 0 {name=l122 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 720 580 2 0 {name=l123 sig_type=std_logic lab=vss}
T {tracking tail, three of the four diode units (about 1.1 uA at tt)} 740 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 100 0 0 {name=RB[3:0]
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 70 0 0 {name=l124 sig_type=std_logic lab=rail_tune,rb[3:1]}
C {lab_pin.sym} 1200 130 0 0 {name=l125 sig_type=std_logic lab=rb[3:1],rbias}
C {lab_pin.sym} 1180 100 0 0 {name=l126 sig_type=std_logic lab=vss}
T {resistor branch, the half tap's unit (about 4.3 uA at tt)} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 340 0 0 {name=MNB[3:0]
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 310 2 0 {name=l127 sig_type=std_logic lab=rbias}
C {lab_pin.sym} 1220 370 2 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 340 0 0 {name=l129 sig_type=std_logic lab=rbias}
C {lab_pin.sym} 1220 340 2 0 {name=l130 sig_type=std_logic lab=vss}
T {resistor tail diode, four units like the tracking diode} 1240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 580 0 0 {name=MNS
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 550 2 0 {name=l131 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1220 610 2 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 580 0 0 {name=l133 sig_type=std_logic lab=rbias}
C {lab_pin.sym} 1220 580 2 0 {name=l134 sig_type=std_logic lab=vss}
T {resistor tail, one of four diode units, equal to the tracking tail near 27 C} 1240 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 340 0 0 {name=MPA[1:0]
W=1.3
L=2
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
C {lab_pin.sym} 1720 310 2 0 {name=l135 sig_type=std_logic lab=load}
C {lab_pin.sym} 1720 370 2 0 {name=l136 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 1680 340 0 0 {name=l137 sig_type=std_logic lab=half}
C {lab_pin.sym} 1720 340 2 0 {name=l138 sig_type=std_logic lab=vss}
T {tracking pair, half side, two units} 1740 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 580 0 0 {name=MPB[1:0]
W=1.3
L=2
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
C {lab_pin.sym} 1720 550 2 0 {name=l139 sig_type=std_logic lab=out}
C {lab_pin.sym} 1720 610 2 0 {name=l140 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 1680 580 0 0 {name=l141 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1720 580 2 0 {name=l142 sig_type=std_logic lab=vss}
T {tracking pair, replica side, two units in moderate inversion} 1740 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 340 0 0 {name=MRA[2:0]
W=1.3
L=2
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
C {lab_pin.sym} 2220 310 2 0 {name=l143 sig_type=std_logic lab=load}
C {lab_pin.sym} 2220 370 2 0 {name=l144 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 2180 340 0 0 {name=l145 sig_type=std_logic lab=trip}
C {lab_pin.sym} 2220 340 2 0 {name=l146 sig_type=std_logic lab=vss}
T {resistor pair, replica side, crossed against the tracking pair} 2240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 580 0 0 {name=MRB[2:0]
W=1.3
L=2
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
C {lab_pin.sym} 2220 550 2 0 {name=l147 sig_type=std_logic lab=out}
C {lab_pin.sym} 2220 610 2 0 {name=l148 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 2180 580 0 0 {name=l149 sig_type=std_logic lab=half}
C {lab_pin.sym} 2220 580 2 0 {name=l150 sig_type=std_logic lab=vss}
T {resistor pair, half side, three units for weaker inversion than the tracking pair} 2240 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 100 0 0 {name=MLD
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 70 2 0 {name=l151 sig_type=std_logic lab=rail_tune}
C {lab_pin.sym} 1720 130 2 0 {name=l152 sig_type=std_logic lab=load}
C {lab_pin.sym} 1680 100 0 0 {name=l153 sig_type=std_logic lab=load}
C {lab_pin.sym} 1720 100 2 0 {name=l154 sig_type=std_logic lab=rail_tune}
T {output mirror diode, L = 2 um for matching} 1740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 100 0 0 {name=MLO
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2220 70 2 0 {name=l155 sig_type=std_logic lab=rail_tune}
C {lab_pin.sym} 2220 130 2 0 {name=l156 sig_type=std_logic lab=out}
C {lab_pin.sym} 2180 100 0 0 {name=l157 sig_type=std_logic lab=load}
C {lab_pin.sym} 2220 100 2 0 {name=l158 sig_type=std_logic lab=rail_tune}
T {output mirror, drives the ladder's inject node at 0.4 to 0.65 V} 2240 140 0 0 0.2 0.2 {}
T {The two pairs steer their tails by the replica's trip point against half of rail_tune. The tracking tail follows the replica current and the resistor tail does not, so the output's change with temperature takes the sign of the process skew} 0 -80 0 0 0.25 0.25 {}
