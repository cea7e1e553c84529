gmc_bpf input coupler, gain from pad to gate into the next gm1

.param rail_v=1.5

* The rails come straight from the bench, because k_in is a differential
* figure and the regulators are not part of this block.
Vtune rail_tune 0 {rail_v}
Vaux rail_aux 0 {rail_v * 0.98}

* differential drive, 50 ohm a side, into the pads
Vin drive 0 dc 0 ac 1
.include drive.spice
xdut inp inn gate_p gate_n rail_tune 0 input_coupler

* load: gm1 of the core, 4 units and the scaled element, outputs on node 1
xgm1_1 gate_p gate_n node_p node_n rail_tune rail_aux 0 nauta_ota
xgm1_2 gate_p gate_n node_p node_n rail_tune rail_aux 0 nauta_ota
xgm1_3 gate_p gate_n node_p node_n rail_tune rail_aux 0 nauta_ota
xgm1_4 gate_p gate_n node_p node_n rail_tune rail_aux 0 nauta_ota
xgm1_5 gate_p gate_n node_p node_n rail_tune rail_aux 0 nauta_ota_scaled

* node 1 capacitance as the next-section load carries it
xcnodep1 node_p 0 sky130_fd_pr__cap_mim_m3_1 W=17 L=17
xcnodep2 node_p 0 sky130_fd_pr__cap_mim_m3_1 W=17 L=17
xcnoden1 node_n 0 sky130_fd_pr__cap_mim_m3_1 W=17 L=17
xcnoden2 node_n 0 sky130_fd_pr__cap_mim_m3_1 W=17 L=17

.control
save inp inn gate_p gate_n node_p node_n xdut.bias

* bias point at the middle of the rail range
op
let bias_v = v(xdut.bias)
let gate_v = (v(gate_p) + v(gate_n)) / 2
let gate_offset_mv = 1000 * (gate_v - bias_v)
let node_offset_mv = 1000 * (gate_v - (v(node_p) + v(node_n)) / 2)
echo "bias_v = $&bias_v"
echo "gate_v = $&gate_v"
echo "gate_offset_mv = $&gate_offset_mv"
echo "node_offset_mv = $&node_offset_mv"

* k_in at 200 MHz at both ends and the middle of the rail range; keep the worst
set k_worst = 2
set k_worst_rail = 0
foreach rail 1.2 1.5 1.8
  alterparam rail_v=$rail
  reset
  ac lin 1 200e6 200e6
  let k = mag(v(gate_p) - v(gate_n)) / mag(v(inp) - v(inn))
  if $&k < $k_worst
    set k_worst = $&k
    set k_worst_rail = $rail
  end
end
echo "k_in = $k_worst"
echo "k_in_rail_v = $k_worst_rail"
.endc
.end
