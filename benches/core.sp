gmc_resonator core alone, f0 at both ends of the rail range

.param rail_v=1.5 gate_tune=2.6 gate_aux=2.6

* rails from native followers on the corner's supply, as the regulators drive them on chip;
* the control block sets each follower gate so that its rail lands on the target
Vsupply vdd 0 {vdd}
Vgate_tune gate_tune 0 {gate_tune}
xfollow_tune vdd gate_tune rail_tune 0 sky130_fd_pr__nfet_05v0_nvt W=400 L=0.9 nf=20
+ ad=58 as=58 pd=440 ps=440
xdecap_tune rail_tune 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=2
Vgate_aux gate_aux 0 {gate_aux}
xfollow_aux vdd gate_aux rail_aux 0 sky130_fd_pr__nfet_05v0_nvt W=400 L=0.9 nf=20
+ ad=58 as=58 pd=440 ps=440
xdecap_aux rail_aux 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=2

* differential drive, 50 ohm a side, into the input coupler
Vin drive 0 dc 0 ac 1
.include drive.spice
xcoupler inp inn core_in_p core_in_n rail_tune 0 input_coupler

* core, then the next section's input coupler and core as its load
xdut core_in_p core_in_n outp outn rail_tune rail_aux 0 gmc_resonator
xnext_coupler outp outn next_in_p next_in_n rail_tune 0 input_coupler
xnext next_in_p next_in_n next_out_p next_out_n rail_tune rail_aux 0 gmc_resonator

.control
save outp outn inp inn rail_tune rail_aux

* rail_aux at the code 8 setting, as the tuning bench measures it at tt: the tracking offset makes
* the ratio 0.9882 at 1.2 V and 0.9769 at 1.8 V
let aux_ratio_low = 0.9882
let aux_ratio_high = 0.9769

* sweep at both ends of the rail range
foreach rail 1.2 1.8
  alterparam rail_v=$rail
  reset
  let target_tune = $rail
  let target_aux = $rail * (aux_ratio_low + (target_tune - 1.2) * (aux_ratio_high - aux_ratio_low) / 0.6)
  repeat 8
    op
    let gate_tune_next = v(gate_tune) + (target_tune - v(rail_tune)) / 0.85
    let gate_aux_next = v(gate_aux) + (target_aux - v(rail_aux)) / 0.85
    alter @vgate_tune[dc] = gate_tune_next
    alter @vgate_aux[dc] = gate_aux_next
  end
  op
  print v(rail_tune) v(rail_aux) v(gate_tune) v(gate_aux) v(outp) v(outn)
  ac dec 400 10e6 600e6
  let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata core_{$rail}.txt response
end
.endc
.end
