v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Input coupler} -400 -400 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=pad_p}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=pad_n}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=in_p}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=in_n}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=rail_tune}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -250 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -280 0 0 {name=l40 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 200 -220 0 0 {name=l41 sig_type=std_logic lab=pad_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -250 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l42 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l43 sig_type=std_logic lab=pad_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -250 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -280 0 0 {name=l44 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 440 -220 0 0 {name=l45 sig_type=std_logic lab=pad_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -250 0 0 {name=C4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -280 0 0 {name=l46 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 560 -220 0 0 {name=l47 sig_type=std_logic lab=pad_p}
T {5.08 pF in four 25 x 25 um units, because the kit's MIM stops at 30 um a side. About 30x the input of gm1 and the scaled element, k_in near 0.97. Bottom plate (c1) on the pad} 170 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -50 0 0 {name=C5 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -80 0 0 {name=l50 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 200 -20 0 0 {name=l51 sig_type=std_logic lab=pad_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -50 0 0 {name=C6 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l52 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l53 sig_type=std_logic lab=pad_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -50 0 0 {name=C7 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -80 0 0 {name=l54 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 440 -20 0 0 {name=l55 sig_type=std_logic lab=pad_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -50 0 0 {name=C8 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -80 0 0 {name=l56 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 560 -20 0 0 {name=l57 sig_type=std_logic lab=pad_n}
T {matches C1 to C4} 170 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -250 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -280 0 0 {name=l11 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 900 -220 0 0 {name=l12 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l13 sig_type=std_logic lab=vss}
T {about 90 kohm: corner near 0.35 MHz, 3.5 nV/rtHz input-referred at 200 MHz} 990 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -50 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l14 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 900 -20 0 0 {name=l15 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l16 sig_type=std_logic lab=vss}
T {matches R1} 990 -60 0 0 0.2 0.2 {}
T {bias replica} 100 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 250 0 0 {name=MPB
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
C {devices/lab_pin.sym} 320 220 0 1 {name=l17 sig_type=std_logic lab=rail_tune}
C {devices/lab_pin.sym} 320 280 0 1 {name=l18 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 280 250 0 0 {name=l19 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 320 250 0 1 {name=l20 sig_type=std_logic lab=rail_tune}
T {same as INV1, so bias tracks the gm1 trip point} 390 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 380 0 0 {name=MNB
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
C {devices/lab_pin.sym} 320 350 0 1 {name=l21 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 320 410 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 380 0 0 {name=l23 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 320 380 0 1 {name=l24 sig_type=std_logic lab=vss}
T {same as MN1 of INV1} 390 370 0 0 0.2 0.2 {}
