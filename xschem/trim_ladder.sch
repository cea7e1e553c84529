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
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=Rtop[38:0]
W=2.85
L=7.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -430 0 1 {name=l11 sig_type=std_logic lab=top,nt[38:1]}
C {lab_pin.sym} 0 -370 0 1 {name=l12 sig_type=std_logic lab=nt[38:1],t[0]}
C {lab_pin.sym} -20 -400 0 0 {name=l13 sig_type=std_logic lab=vss}
T {39 coarse units of about 1 kohm, 2.85 um wide for matching, sized for about 30 uA at tt} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=Rstep[14:0]
W=5.73
L=0.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l16 sig_type=std_logic lab=t[0:14]}
C {lab_pin.sym} 0 -170 0 1 {name=l17 sig_type=std_logic lab=t[1:15]}
C {lab_pin.sym} -20 -200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {one fine unit per code step, wide and short for a step of 0.19 % of delta with Rshunt} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rshunt
W=2.85
L=7.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l21 sig_type=std_logic lab=t[0]}
C {lab_pin.sym} 0 30 0 1 {name=l22 sig_type=std_logic lab=t[15]}
C {lab_pin.sym} -20 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {one coarse unit carries most of the current past the fine string, sets the step with Rstep} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=Rbot[19:0]
W=2.85
L=7.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l26 sig_type=std_logic lab=t[15],nb[19:1]}
C {lab_pin.sym} 0 230 0 1 {name=l27 sig_type=std_logic lab=nb[19:1],vss}
C {lab_pin.sym} -20 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {20 coarse units, the 39/20 count ratio puts code 0 near delta -3.5 %} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -300 0 0 {name=Ctop model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -330 0 1 {name=l31 sig_type=std_logic lab=top}
C {lab_pin.sym} -400 -270 0 1 {name=l32 sig_type=std_logic lab=t[8]}
T {Ctop Rtop = Cbot Rbot makes the division flat, joined at tap 8 because the fine string has no capacitor} -340 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 100 0 0 {name=Cbot model=cap_mim_m3_1 W=30 L=54 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 70 0 1 {name=l35 sig_type=std_logic lab=t[8]}
C {lab_pin.sym} -400 130 0 1 {name=l36 sig_type=std_logic lab=vss}
T {7 % below the resistance ratio to offset the poly-to-substrate capacitance of the strings, set in simulation} -340 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 400 0 0 {name=Cfeed model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 370 0 1 {name=l39 sig_type=std_logic lab=top}
C {lab_pin.sym} -400 430 0 1 {name=l40 sig_type=std_logic lab=tap}
T {balances the 0.3 pF op-amp input, wire and switch junctions against Cdefault so tap follows tap 8 at high frequency} -340 380 0 0 0.2 0.2 {}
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
