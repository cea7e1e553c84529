trim_ladder alone, tap ratio at codes 0, 8 and 15
.include code_select.spice

.param code=8 gate_v=2.4 inject_i=0.08u

* rail_aux from a native follower on the corner's supply, as the auxiliary regulator drives it;
* the control block sets the gate so that the rail lands on 1.5 V
Vsupply vdd 0 {vdd}
Vgate gate 0 {gate_v} ac 1
xfollow vdd gate top 0 sky130_fd_pr__nfet_05v0_nvt W=40 L=0.9 nf=2
+ ad=5.8 as=5.8 pd=44 ps=44
xdecap top 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbleed top 0 0 sky130_fd_pr__res_high_po W=2.85 L=60 mult=1 m=1

* offset generator's current at tt (rail_tune 1.53 V)
Iinject 0 inject {inject_i}

* one-hot selects through kit buffers from vccd
Vlogic vccd 0 {vccd}
xcode sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 vccd 0 code_select code={code}

* ladder, its tap loaded by about the input of op-amp B
xdut top tap sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 0 inject trim_ladder
xload tap 0 sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5 MF=1 m=1

.control
save top tap gate

* set the follower gate for a 1.5 V rail
set gate_level = 2.4
repeat 6
  alterparam gate_v = $gate_level
  reset
  op
  let gate_next = $gate_level + (1.5 - v(top)) / 0.9
  set gate_level = $&gate_next
end

* DC ratio and the tap's error at 50 MHz at each code
foreach point 0 8 15
  alterparam code = $point
  reset
  op
  print v(top) v(tap)
  let ratio = v(tap) / v(top)
  set ratio_now = $&ratio
  set ratio_{$point} = $ratio_now
  ac lin 1 50e6 50e6
  let deviation = 100 * abs(mag(v(tap) / v(top)) / $ratio_now - 1)
  set error_{$point} = $&deviation
end

let ratio_code0 = $ratio_0
let ratio_code8 = $ratio_8
let ratio_code15 = $ratio_15
let ratio_span_low = ratio_code0 - ratio_code8
let ratio_span_high = ratio_code8 - ratio_code15
let flatness = vector(3)
let flatness[0] = $error_0
let flatness[1] = $error_8
let flatness[2] = $error_15
let flatness_error_pct = vecmax(flatness)
print ratio_code0 ratio_code8 ratio_code15 ratio_span_low ratio_span_high flatness_error_pct
.endc
.end
