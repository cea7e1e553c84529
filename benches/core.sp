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

* rail_aux reference at code 8, from the blocks that set it on chip: 1/3 of rail_tune from the
* rail divider, and the ladder tap that op-amp B holds there, with the replica current injected
Vlogic vccd 0 {vccd}
xdiv_rail rail_tune fb_tune ref_aux 0 divider
xoffset rail_tune offset_current 0 offset_generator
xladder rail_aux fb_aux
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ 0 offset_current trim_ladder

* code 8 held on the selects through the source resistance of a logic output
Rsel8 vccd sel8 1k
Rsel15 sel15 0 1k
Rsel14 sel14 0 1k
Rsel13 sel13 0 1k
Rsel12 sel12 0 1k
Rsel11 sel11 0 1k
Rsel10 sel10 0 1k
Rsel9 sel9 0 1k
Rsel7 sel7 0 1k
Rsel6 sel6 0 1k
Rsel5 sel5 0 1k
Rsel4 sel4 0 1k
Rsel3 sel3 0 1k
Rsel2 sel2 0 1k
Rsel1 sel1 0 1k
Rsel0 sel0 0 1k

* differential drive, 50 ohm a side, into the input coupler
Vin drive 0 dc 0 ac 1
.include drive.spice
xcoupler inp inn core_in_p core_in_n rail_tune 0 input_coupler

* core, then the next section's input coupler and core as its load
xdut core_in_p core_in_n outp outn rail_tune rail_aux 0 gmc_resonator
xnext_coupler outp outn next_in_p next_in_n rail_tune 0 input_coupler
xnext next_in_p next_in_n next_out_p next_out_n rail_tune rail_aux 0 gmc_resonator

.control
save outp outn inp inn rail_tune rail_aux ref_aux fb_aux

* sweep at both ends of the rail range
foreach rail 1.2 1.8
  alterparam rail_v=$rail
  reset
  let target_tune = $rail

  * Step each follower gate by the rail error over the follower's gain. rail_aux aims where the
  * tap would sit on the reference at the tap's present share of the rail.
  repeat 10
    op
    let target_aux = v(rail_aux) * v(ref_aux) / v(fb_aux)
    let gate_tune_next = v(gate_tune) + (target_tune - v(rail_tune)) / 0.85
    let gate_aux_next = v(gate_aux) + (target_aux - v(rail_aux)) / 0.85
    alter @vgate_tune[dc] = gate_tune_next
    alter @vgate_aux[dc] = gate_aux_next
  end
  op
  let target_aux = v(rail_aux) * v(ref_aux) / v(fb_aux)
  print v(rail_tune) v(rail_aux) v(gate_tune) v(gate_aux) v(outp) v(outn) v(ref_aux) v(fb_aux)
  let tune_error = 1000 * (v(rail_tune) - target_tune)
  let aux_error = 1000 * (v(rail_aux) - target_aux)
  wrdata core_rails_{$rail}.txt tune_error aux_error
  ac dec 400 10e6 600e6
  let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata core_{$rail}.txt response
end
.endc
.end
