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
C {lab_pin.sym} 220 70 2 0 {name=l100 sig_type=std_logic lab=rail_tune}
C {lab_pin.sym} 220 130 2 0 {name=l101 sig_type=std_logic lab=trip}
C {lab_pin.sym} 180 100 0 0 {name=l102 sig_type=std_logic lab=trip}
C {lab_pin.sym} 220 100 2 0 {name=l103 sig_type=std_logic lab=rail_tune}
T {replica PMOS, three devices in parallel for the 3:1 width ratio of the unit} 240 140 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 220 310 2 0 {name=l104 sig_type=std_logic lab=trip}
C {lab_pin.sym} 220 370 2 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 340 0 0 {name=l106 sig_type=std_logic lab=trip}
C {lab_pin.sym} 220 340 2 0 {name=l107 sig_type=std_logic lab=vss}
T {replica NMOS, L as in the unit so its threshold moves with the core} 240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 100 0 0 {name=MO[4:0]
W=0.62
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
C {lab_pin.sym} 1020 70 2 0 {name=l108 sig_type=std_logic lab=rail_tune,s[4:1]}
C {lab_pin.sym} 1020 130 2 0 {name=l109 sig_type=std_logic lab=s[4:1],out}
C {lab_pin.sym} 980 100 0 0 {name=l110 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1020 100 2 0 {name=l111 sig_type=std_logic lab=rail_tune}
T {Offset size. W scales the current (about 0.25 uA at tt) and with it the tracking share of delta, about 30 % at tt. Below 0.42 um add a device to the stack instead} 1040 140 0 0 0.2 0.2 {}
T {Five devices in series make a small mirror ratio from L = 1 um devices, so the ratio stays flat over process and temperature} 1040 180 0 0 0.2 0.2 {}
C {capa.sym} 1000 340 0 0 {name=Cwire_out
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1000 310 0 0 {name=l112 sig_type=std_logic lab=out}
C {lab_pin.sym} 1000 370 0 0 {name=l113 sig_type=std_logic lab=vss}
T {estimated wire load, run to the ladder} 1040 380 0 0 0.2 0.2 {}
