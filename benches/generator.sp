offset_generator alone, output current into the ladder's inject level

.param gate_v=2.4 inject_v=0.5

* rail_tune from a native follower on the corner's supply, as the tuning regulator drives it;
* the control block sets the gate so that the rail lands on 1.5 V
Vsupply vdd 0 {vdd}
Vgate gate 0 {gate_v}
xfollow vdd gate rail_tune 0 sky130_fd_pr__nfet_05v0_nvt W=40 L=0.9 nf=2
+ ad=5.8 as=5.8 pd=44 ps=44
xdecap rail_tune 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbleed rail_tune 0 0 sky130_fd_pr__res_high_po W=2.85 L=60 mult=1 m=1

* the generator, its rail current read by a meter in the pin
Vmeter rail_tune rail_pin 0
xdut rail_pin out 0 offset_generator

* the ladder's inject node, held near its level at the trim centre; the source reads the current
Vinject out 0 {inject_v}

.control
save rail_tune out xdut.trip xdut.half

* set the follower gate for a 1.5 V rail
set gate_level = 2.4
repeat 6
  alterparam gate_v = $gate_level
  reset
  op
  let gate_next = $gate_level + (1.5 - v(rail_tune)) / 0.9
  set gate_level = $&gate_next
end
print v(rail_tune) v(xdut.trip) v(xdut.half)

* current into the inject node, and the trip point against half of rail_tune
let out_ua = 1e6 * i(vinject)
let rail_ua = 1e6 * i(vmeter)
let trip_mv = 1000 * (v(xdut.trip) - v(xdut.half))
print out_ua rail_ua trip_mv
.endc
.end
