v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Resistor divider, taps at 2/3 and 1/3} 0 -120 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=top}
C {opin.sym} -200 40 0 0 {name=p2 lab=tap_hi}
C {opin.sym} -200 80 0 0 {name=p3 lab=tap_lo}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=R1
W=2
L=125
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 70 0 0 {name=l100 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 130 0 0 {name=l101 sig_type=std_logic lab=m1}
C {lab_pin.sym} 180 100 0 0 {name=l102 sig_type=std_logic lab=vss}
T {matched unit, 0.2 % ratio} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 100 0 0 {name=R2
W=2
L=125
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 70 0 0 {name=l103 sig_type=std_logic lab=m1}
C {lab_pin.sym} 560 130 0 0 {name=l104 sig_type=std_logic lab=tap_hi}
C {lab_pin.sym} 540 100 0 0 {name=l105 sig_type=std_logic lab=vss}
T {matched unit, 0.2 % ratio} 600 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 100 0 0 {name=R3
W=2
L=125
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 70 0 0 {name=l106 sig_type=std_logic lab=tap_hi}
C {lab_pin.sym} 920 130 0 0 {name=l107 sig_type=std_logic lab=m2}
C {lab_pin.sym} 900 100 0 0 {name=l108 sig_type=std_logic lab=vss}
T {matched unit, 0.2 % ratio} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 100 0 0 {name=R4
W=2
L=125
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1280 70 0 0 {name=l109 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1280 130 0 0 {name=l110 sig_type=std_logic lab=tap_lo}
C {lab_pin.sym} 1260 100 0 0 {name=l111 sig_type=std_logic lab=vss}
T {matched unit, 0.2 % ratio} 1320 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 100 0 0 {name=R5
W=2
L=125
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1640 70 0 0 {name=l112 sig_type=std_logic lab=tap_lo}
C {lab_pin.sym} 1640 130 0 0 {name=l113 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1620 100 0 0 {name=l114 sig_type=std_logic lab=vss}
T {matched unit, 0.2 % ratio} 1680 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 100 0 0 {name=R6
W=2
L=125
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 70 0 0 {name=l115 sig_type=std_logic lab=m3}
C {lab_pin.sym} 2000 130 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 100 0 0 {name=l117 sig_type=std_logic lab=vss}
T {matched unit, 0.2 % ratio} 2040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 340 0 0 {name=C1 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 310 0 0 {name=l118 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 370 0 0 {name=l119 sig_type=std_logic lab=tap_hi}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 340 0 0 {name=C2 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 310 0 0 {name=l120 sig_type=std_logic lab=top}
C {lab_pin.sym} 560 370 0 0 {name=l121 sig_type=std_logic lab=tap_hi}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 340 0 0 {name=C3 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 310 0 0 {name=l122 sig_type=std_logic lab=top}
C {lab_pin.sym} 920 370 0 0 {name=l123 sig_type=std_logic lab=tap_hi}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 340 0 0 {name=C4 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 310 0 0 {name=l124 sig_type=std_logic lab=top}
C {lab_pin.sym} 1280 370 0 0 {name=l125 sig_type=std_logic lab=tap_hi}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 0 0 {name=C5 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l126 sig_type=std_logic lab=tap_hi}
C {lab_pin.sym} 200 530 0 0 {name=l127 sig_type=std_logic lab=tap_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 500 0 0 {name=C6 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 470 0 0 {name=l128 sig_type=std_logic lab=tap_hi}
C {lab_pin.sym} 560 530 0 0 {name=l129 sig_type=std_logic lab=tap_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 500 0 0 {name=C7 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l130 sig_type=std_logic lab=tap_hi}
C {lab_pin.sym} 920 530 0 0 {name=l131 sig_type=std_logic lab=tap_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 500 0 0 {name=C8 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 470 0 0 {name=l132 sig_type=std_logic lab=tap_hi}
C {lab_pin.sym} 1280 530 0 0 {name=l133 sig_type=std_logic lab=tap_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 660 0 0 {name=C9 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 630 0 0 {name=l134 sig_type=std_logic lab=tap_lo}
C {lab_pin.sym} 200 690 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 660 0 0 {name=C10 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 630 0 0 {name=l136 sig_type=std_logic lab=tap_lo}
C {lab_pin.sym} 560 690 0 0 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 660 0 0 {name=C11 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l138 sig_type=std_logic lab=tap_lo}
C {lab_pin.sym} 920 690 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 660 0 0 {name=C12 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 630 0 0 {name=l140 sig_type=std_logic lab=tap_lo}
C {lab_pin.sym} 1280 690 0 0 {name=l141 sig_type=std_logic lab=vss}
T {39 x 39 um a step in four 19.5 x 19.5 um units, because the kit's MIM stops at 30 um a side. They keep the division flat well above the loop crossover} 1640 330 0 0 0.2 0.2 {}
T {The layout adds a dummy unit at each end of the string with both ends on vss, which LVS drops} 0 180 0 0 0.2 0.2 {}
