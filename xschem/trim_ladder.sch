v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -700 0 0 {name=p1 lab=top}
C {opin.sym} 900 -700 0 0 {name=p2 lab=tap}
C {ipin.sym} -200 -640 0 0 {name=p3 lab=sel[15:0]}
C {iopin.sym} -200 -580 0 0 {name=p4 lab=vss}
C {iopin.sym} -200 -520 0 0 {name=p5 lab=inject}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=Rtop[38:0]
W=2.85
L=7.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -430 0 1 {name=l11 sig_type=std_logic lab=top,nt[38:1]}
C {lab_pin.sym} 0 -370 0 1 {name=l12 sig_type=std_logic lab=nt[38:1],inject}
C {lab_pin.sym} -20 -400 0 0 {name=l13 sig_type=std_logic lab=vss}
T {39 coarse units of about 1 kohm, 2.85 um wide for matching, sized for about 30 uA at tt} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -700 -300 0 0 {name=Rcentre
W=2.85
L=5.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -700 -330 0 1 {name=l60 sig_type=std_logic lab=inject}
C {lab_pin.sym} -700 -270 0 1 {name=l61 sig_type=std_logic lab=t[0]}
C {lab_pin.sym} -720 -300 0 0 {name=l62 sig_type=std_logic lab=vss}
T {The offset current enters here, where the string looks like about 14 kohm} -640 -250 0 0 0.2 0.2 {}
T {Centre size. Each um of L raises every code by about 0.18 % of delta. For a larger move, shift coarse units between Rtop and Rbot (one unit is about 1.6 % of delta) and rescale Cbot} -640 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -200 0 0 {name=Rstep0
W=5.73
L=2.74
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -230 0 1 {name=l63 sig_type=std_logic lab=t[0]}
C {lab_pin.sym} 1200 -170 0 1 {name=l64 sig_type=std_logic lab=t[1]}
C {lab_pin.sym} 1180 -200 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 -200 0 0 {name=Rstep1
W=5.73
L=2.12
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1320 -230 0 1 {name=l66 sig_type=std_logic lab=t[1]}
C {lab_pin.sym} 1320 -170 0 1 {name=l67 sig_type=std_logic lab=t[2]}
C {lab_pin.sym} 1300 -200 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 -200 0 0 {name=Rstep2
W=5.73
L=1.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1440 -230 0 1 {name=l69 sig_type=std_logic lab=t[2]}
C {lab_pin.sym} 1440 -170 0 1 {name=l70 sig_type=std_logic lab=t[3]}
C {lab_pin.sym} 1420 -200 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 -200 0 0 {name=Rstep3
W=5.73
L=0.98
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 -230 0 1 {name=l72 sig_type=std_logic lab=t[3]}
C {lab_pin.sym} 1560 -170 0 1 {name=l73 sig_type=std_logic lab=t[4]}
C {lab_pin.sym} 1540 -200 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 -200 0 0 {name=Rstep4
W=5.73
L=0.59
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1680 -230 0 1 {name=l75 sig_type=std_logic lab=t[4]}
C {lab_pin.sym} 1680 -170 0 1 {name=l76 sig_type=std_logic lab=t[5]}
C {lab_pin.sym} 1660 -200 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -200 0 0 {name=Rstep5
W=5.73
L=0.58
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -230 0 1 {name=l78 sig_type=std_logic lab=t[5]}
C {lab_pin.sym} 1800 -170 0 1 {name=l79 sig_type=std_logic lab=t[6]}
C {lab_pin.sym} 1780 -200 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 -200 0 0 {name=Rstep6
W=5.73
L=0.56
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1920 -230 0 1 {name=l81 sig_type=std_logic lab=t[6]}
C {lab_pin.sym} 1920 -170 0 1 {name=l82 sig_type=std_logic lab=t[7]}
C {lab_pin.sym} 1900 -200 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2040 -200 0 0 {name=Rstep7
W=5.73
L=0.56
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2040 -230 0 1 {name=l84 sig_type=std_logic lab=t[7]}
C {lab_pin.sym} 2040 -170 0 1 {name=l85 sig_type=std_logic lab=t[8]}
C {lab_pin.sym} 2020 -200 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 -200 0 0 {name=Rstep8
W=5.73
L=0.51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2160 -230 0 1 {name=l87 sig_type=std_logic lab=t[8]}
C {lab_pin.sym} 2160 -170 0 1 {name=l88 sig_type=std_logic lab=t[9]}
C {lab_pin.sym} 2140 -200 0 0 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2280 -200 0 0 {name=Rstep9
W=5.73
L=0.51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2280 -230 0 1 {name=l90 sig_type=std_logic lab=t[9]}
C {lab_pin.sym} 2280 -170 0 1 {name=l91 sig_type=std_logic lab=t[10]}
C {lab_pin.sym} 2260 -200 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 -200 0 0 {name=Rstep10
W=5.73
L=0.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 -230 0 1 {name=l93 sig_type=std_logic lab=t[10]}
C {lab_pin.sym} 2400 -170 0 1 {name=l94 sig_type=std_logic lab=t[11]}
C {lab_pin.sym} 2380 -200 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2520 -200 0 0 {name=Rstep11
W=5.73
L=0.87
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2520 -230 0 1 {name=l96 sig_type=std_logic lab=t[11]}
C {lab_pin.sym} 2520 -170 0 1 {name=l97 sig_type=std_logic lab=t[12]}
C {lab_pin.sym} 2500 -200 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2640 -200 0 0 {name=Rstep12
W=5.73
L=1.32
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2640 -230 0 1 {name=l99 sig_type=std_logic lab=t[12]}
C {lab_pin.sym} 2640 -170 0 1 {name=l100 sig_type=std_logic lab=t[13]}
C {lab_pin.sym} 2620 -200 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2760 -200 0 0 {name=Rstep13
W=5.73
L=1.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2760 -230 0 1 {name=l102 sig_type=std_logic lab=t[13]}
C {lab_pin.sym} 2760 -170 0 1 {name=l103 sig_type=std_logic lab=t[14]}
C {lab_pin.sym} 2740 -200 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2880 -200 0 0 {name=Rstep14
W=5.73
L=2.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2880 -230 0 1 {name=l105 sig_type=std_logic lab=t[14]}
C {lab_pin.sym} 2880 -170 0 1 {name=l106 sig_type=std_logic lab=t[15]}
C {lab_pin.sym} 2860 -200 0 0 {name=l107 sig_type=std_logic lab=vss}
T {Steps of 0.19 % of delta from code 4 to 11 grow to 0.40 % at each end, so most dies trim finely and the ends still reach 3 sigma. Lengths were set in simulation because delta is not linear in the tap ratio} 1200 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rshunt
W=2.85
L=10.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l21 sig_type=std_logic lab=t[0]}
C {lab_pin.sym} 0 30 0 1 {name=l22 sig_type=std_logic lab=t[15]}
C {lab_pin.sym} -20 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {carries most of the current past the step string and so scales every step} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=Rbot[19:0]
W=2.85
L=7.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l26 sig_type=std_logic lab=t[15],nb[19:1]}
C {lab_pin.sym} 0 230 0 1 {name=l27 sig_type=std_logic lab=nb[19:1],vss}
C {lab_pin.sym} -20 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {20 coarse units. With Rcentre and the offset current, codes 7 and 8 sit either side of the -2.19 % that a typical die needs at tt} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -300 0 0 {name=Ctop model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -330 0 1 {name=l31 sig_type=std_logic lab=top}
C {lab_pin.sym} -400 -270 0 1 {name=l32 sig_type=std_logic lab=t[8]}
T {Ctop Rtop = Cbot Rbot makes the division flat, joined at tap 8 because the fine string has no capacitor} -340 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 100 0 0 {name=Cbot model=cap_mim_m3_1 W=30 L=54.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 70 0 1 {name=l35 sig_type=std_logic lab=t[8]}
C {lab_pin.sym} -400 130 0 1 {name=l36 sig_type=std_logic lab=vss}
T {7 % below the resistance ratio to offset the poly-to-substrate capacitance of the strings, set in simulation} -340 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 400 0 0 {name=Cfeed model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 370 0 1 {name=l39 sig_type=std_logic lab=top}
C {lab_pin.sym} -400 430 0 1 {name=l40 sig_type=std_logic lab=tap}
T {balances about 0.8 pF of op-amp input, wire and switch junctions against Cdefault, so tap stays within 4 % of its DC ratio up to 50 MHz at every corner} -340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=M[15:0]
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l43 sig_type=std_logic lab=tap}
C {lab_pin.sym} 480 -400 0 0 {name=l44 sig_type=std_logic lab=sel[15:0]}
C {lab_pin.sym} 520 -370 0 1 {name=l45 sig_type=std_logic lab=t[15:0]}
C {lab_pin.sym} 520 -400 0 1 {name=l46 sig_type=std_logic lab=vss}
T {W 3 um balances on-resistance at 1 V gate drive against drain capacitance on tap} 580 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -150 0 0 {name=Rdefault
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -180 0 1 {name=l49 sig_type=std_logic lab=tap}
C {lab_pin.sym} 500 -120 0 1 {name=l50 sig_type=std_logic lab=t[8]}
C {lab_pin.sym} 480 -150 0 0 {name=l51 sig_type=std_logic lab=vss}
T {100 kohm defines tap with no switch on and pulls a selected tap by well under one step} 560 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -150 0 0 {name=Cdefault model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -180 0 1 {name=l54 sig_type=std_logic lab=tap}
C {lab_pin.sym} 800 -120 0 1 {name=l55 sig_type=std_logic lab=t[8]}
T {about 1.8 pF bypasses Rdefault, keeps the no-switch tap fast against the op-amp input} 860 -170 0 0 0.2 0.2 {}
C {capa.sym} 500 100 0 0 {name=Cwire_tap
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 500 70 0 1 {name=l58 sig_type=std_logic lab=tap}
C {lab_pin.sym} 500 130 0 1 {name=l59 sig_type=std_logic lab=vss}
T {estimated wire load, tap run to op-amp B} 560 80 0 0 0.2 0.2 {}
