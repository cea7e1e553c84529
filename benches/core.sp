gmc_resonator core alone, f0 at both ends of the rail range
.include ../spice/section_load.spice

* rail_aux sits at the code 8 ratio of the trim ladder, measured at tt by the tuning bench
.param rail_v=1.5 delta_code8=-0.0204

* rails from the bench, each behind 2 ohm and a MIM decoupling capacitor as on the chip
Vrail_tune rail_tune_source 0 {rail_v}
Rrail_tune rail_tune_source rail_tune 2
xdecap_tune rail_tune 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=2
Vrail_aux rail_aux_source 0 {rail_v*(1+delta_code8)}
Rrail_aux rail_aux_source rail_aux 2
xdecap_aux rail_aux 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=2

* differential drive, 50 ohm a side, into the input coupler
Vin drive 0 dc 0 ac 1
Edrive_p drive_p 0 drive 0 0.5
Edrive_n drive_n 0 drive 0 -0.5
Rsource_p drive_p inp 50
Rsource_n drive_n inn 50
xcoupler inp inn core_in_p core_in_n rail_tune 0 input_coupler

* core and the next section's input
xdut core_in_p core_in_n outp outn rail_tune rail_aux 0 gmc_resonator
xload outp outn rail_tune rail_aux 0 section_load

.control
save outp outn inp inn rail_tune rail_aux

* sweep at both ends of the rail range
foreach rail 1.2 1.8
  alterparam rail_v=$rail
  reset
  op
  print v(rail_tune) v(rail_aux) v(outp) v(outn)
  ac dec 400 10e6 600e6
  let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata core_{$rail}.txt response
end
.endc
.end
