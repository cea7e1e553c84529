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
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=Rbot[19:0]
W=2.85
L=7.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l26 sig_type=std_logic lab=t[15],nb[19:1]}
C {lab_pin.sym} 0 230 0 1 {name=l27 sig_type=std_logic lab=nb[19:1],vss}
C {lab_pin.sym} -20 200 0 0 {name=l28 sig_type=std_logic lab=vss}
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
C {sky130_fd_pr/res_high_po.sym} -700 -300 0 0 {name=Rcentre
W=2.85
L=2.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -700 -330 0 1 {name=l201 sig_type=std_logic lab=inject}
C {lab_pin.sym} -700 -270 0 1 {name=l202 sig_type=std_logic lab=t[0]}
C {lab_pin.sym} -720 -300 0 0 {name=l203 sig_type=std_logic lab=vss}
T {The offset current enters here, where the string looks like about 14 kohm} -640 -250 0 0 0.2 0.2 {}
T {Centre size. Each um of L raises every code by about 0.18 % of delta. For a larger move, shift coarse units between Rtop and Rbot and rescale Cbot. One unit moved from Rtop to Rbot lowers every code by about 4.6 % of delta, and one moved back raises it by about 5.1 %} -640 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -200 0 0 {name=Rstep0[7:0]
W=1.41
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -230 0 1 {name=l204 sig_type=std_logic lab=t[0],s0[7:1]}
C {lab_pin.sym} 1200 -170 0 1 {name=l205 sig_type=std_logic lab=s0[7:1],t[1]}
C {lab_pin.sym} 1180 -200 0 0 {name=l206 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 -200 0 0 {name=Rstep1[6:0]
W=1.41
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1320 -230 0 1 {name=l207 sig_type=std_logic lab=t[1],s1[6:1]}
C {lab_pin.sym} 1320 -170 0 1 {name=l208 sig_type=std_logic lab=s1[6:1],t[2]}
C {lab_pin.sym} 1300 -200 0 0 {name=l209 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 -200 0 0 {name=Rstep2[5:0]
W=1.41
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1440 -230 0 1 {name=l210 sig_type=std_logic lab=t[2],s2[5:1]}
C {lab_pin.sym} 1440 -170 0 1 {name=l211 sig_type=std_logic lab=s2[5:1],t[3]}
C {lab_pin.sym} 1420 -200 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 -200 0 0 {name=Rstep3[4:0]
W=1.41
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 -230 0 1 {name=l213 sig_type=std_logic lab=t[3],s3[4:1]}
C {lab_pin.sym} 1560 -170 0 1 {name=l214 sig_type=std_logic lab=s3[4:1],t[4]}
C {lab_pin.sym} 1540 -200 0 0 {name=l215 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 -200 0 0 {name=Rstep4[3:0]
W=1.41
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1680 -230 0 1 {name=l216 sig_type=std_logic lab=t[4],s4[3:1]}
C {lab_pin.sym} 1680 -170 0 1 {name=l217 sig_type=std_logic lab=s4[3:1],t[5]}
C {lab_pin.sym} 1660 -200 0 0 {name=l218 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -200 0 0 {name=Rstep5[3:0]
W=1.41
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -230 0 1 {name=l219 sig_type=std_logic lab=t[5],s5[3:1]}
C {lab_pin.sym} 1800 -170 0 1 {name=l220 sig_type=std_logic lab=s5[3:1],t[6]}
C {lab_pin.sym} 1780 -200 0 0 {name=l221 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 -200 0 0 {name=Rstep6[3:0]
W=1.41
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1920 -230 0 1 {name=l222 sig_type=std_logic lab=t[6],s6[3:1]}
C {lab_pin.sym} 1920 -170 0 1 {name=l223 sig_type=std_logic lab=s6[3:1],t[7]}
C {lab_pin.sym} 1900 -200 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2040 -200 0 0 {name=Rstep7[3:0]
W=1.41
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2040 -230 0 1 {name=l225 sig_type=std_logic lab=t[7],s7[3:1]}
C {lab_pin.sym} 2040 -170 0 1 {name=l226 sig_type=std_logic lab=s7[3:1],t[8]}
C {lab_pin.sym} 2020 -200 0 0 {name=l227 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 -200 0 0 {name=Rstep8[3:0]
W=1.41
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2160 -230 0 1 {name=l228 sig_type=std_logic lab=t[8],s8[3:1]}
C {lab_pin.sym} 2160 -170 0 1 {name=l229 sig_type=std_logic lab=s8[3:1],t[9]}
C {lab_pin.sym} 2140 -200 0 0 {name=l230 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2280 -200 0 0 {name=Rstep9[3:0]
W=1.41
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2280 -230 0 1 {name=l231 sig_type=std_logic lab=t[9],s9[3:1]}
C {lab_pin.sym} 2280 -170 0 1 {name=l232 sig_type=std_logic lab=s9[3:1],t[10]}
C {lab_pin.sym} 2260 -200 0 0 {name=l233 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 -200 0 0 {name=Rstep10[3:0]
W=1.41
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 -230 0 1 {name=l234 sig_type=std_logic lab=t[10],s10[3:1]}
C {lab_pin.sym} 2400 -170 0 1 {name=l235 sig_type=std_logic lab=s10[3:1],t[11]}
C {lab_pin.sym} 2380 -200 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2520 -200 0 0 {name=Rstep11[4:0]
W=1.41
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2520 -230 0 1 {name=l237 sig_type=std_logic lab=t[11],s11[4:1]}
C {lab_pin.sym} 2520 -170 0 1 {name=l238 sig_type=std_logic lab=s11[4:1],t[12]}
C {lab_pin.sym} 2500 -200 0 0 {name=l239 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2640 -200 0 0 {name=Rstep12[5:0]
W=1.41
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2640 -230 0 1 {name=l240 sig_type=std_logic lab=t[12],s12[5:1]}
C {lab_pin.sym} 2640 -170 0 1 {name=l241 sig_type=std_logic lab=s12[5:1],t[13]}
C {lab_pin.sym} 2620 -200 0 0 {name=l242 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2760 -200 0 0 {name=Rstep13[6:0]
W=1.41
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2760 -230 0 1 {name=l243 sig_type=std_logic lab=t[13],s13[6:1]}
C {lab_pin.sym} 2760 -170 0 1 {name=l244 sig_type=std_logic lab=s13[6:1],t[14]}
C {lab_pin.sym} 2740 -200 0 0 {name=l245 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2880 -200 0 0 {name=Rstep14[7:0]
W=1.41
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2880 -230 0 1 {name=l246 sig_type=std_logic lab=t[14],s14[7:1]}
C {lab_pin.sym} 2880 -170 0 1 {name=l247 sig_type=std_logic lab=s14[7:1],t[15]}
C {lab_pin.sym} 2860 -200 0 0 {name=l248 sig_type=std_logic lab=vss}
T {Every step is a whole number of equal 1.41 x 0.6 um segments: 4 from code 4 to code 11, then 5, 6, 7 and 8 toward each end. With the shunt one segment is about 0.047 % of delta, so the steps run from about 0.19 % at the centre to about 0.40 % at the ends} 1200 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rshunt[1:0]
W=1.41
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l249 sig_type=std_logic lab=t[0],shunt}
C {lab_pin.sym} 0 30 0 1 {name=l250 sig_type=std_logic lab=shunt,t[15]}
C {lab_pin.sym} -20 0 0 0 {name=l251 sig_type=std_logic lab=vss}
T {two segments of the step array, carrying most of the current past the step string, so the segment count alone sets every step} 60 -20 0 0 0.2 0.2 {}
T {20 coarse units. With Rcentre and the offset current, codes 7 and 8 sit either side of the -1.83 % that a typical die needs at tt} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -300 0 0 {name=Ctop model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -330 0 1 {name=l252 sig_type=std_logic lab=t[8]}
C {lab_pin.sym} -400 -270 0 1 {name=l253 sig_type=std_logic lab=top}
T {Ctop Rtop = Cbot Rbot makes the division flat, joined at tap 8 because the fine string has no capacitor. Top plates face the ladder nodes, bottom plates the rails} -340 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 100 0 0 {name=Cbot[1:0] model=cap_mim_m3_1 W=30 L=27.25 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 70 0 1 {name=l254 sig_type=std_logic lab=t[8]}
C {lab_pin.sym} -400 130 0 1 {name=l255 sig_type=std_logic lab=vss}
T {7 % below the resistance ratio to offset the poly-to-substrate capacitance of the strings, set in simulation} -340 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 400 0 0 {name=Cfeed model=cap_mim_m3_1 W=12.5 L=12.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 370 0 1 {name=l256 sig_type=std_logic lab=tap}
C {lab_pin.sym} -400 430 0 1 {name=l257 sig_type=std_logic lab=top}
T {balances about 0.8 pF of op-amp input, wire and switch junctions against Cdefault, so tap stays within 3 % of its DC ratio up to 50 MHz at every corner and skew} -340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -150 0 0 {name=Cdefault model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -180 0 1 {name=l258 sig_type=std_logic lab=tap}
C {lab_pin.sym} 800 -120 0 1 {name=l259 sig_type=std_logic lab=t[8]}
T {about 1.8 pF bypasses Rdefault, keeps the no-switch tap fast against the op-amp input} 860 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 0 0 0 {name=Cstring model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} -700 -30 0 1 {name=l290 sig_type=std_logic lab=t[0]}
C {lab_pin.sym} -700 30 0 1 {name=l291 sig_type=std_logic lab=top}
T {feeds t[0] from rail_aux to cancel the substrate capacitance of Rtop, which the step string no longer hides behind a low resistance; sized on the extracted ladder for a flat tap up to 50 MHz} -640 -20 0 0 0.2 0.2 {}
