gmc_bpf tuning range
.include ../spice/regulator.spice
.include fixture.spice

Vsupply vdd 0 {vdd}
Vlogic vccd 0 {vccd}
Vtune vtune_source 0 {vtune_v}
Vin drive 0 dc 0 ac 1
xcode sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 vccd 0 code_select code=8

.control
save outp outn inp inn rail_tune rail_aux

* sweep at both ends of the tuning pin
foreach vt 1.2 1.8
  alterparam vtune_v=$vt
  reset
  op
  print v(vtune) v(rail_tune) v(rail_aux) v(xdut.ref_tune) v(xdut.fb_tune) v(xdut.ref_aux) v(xdut.fb_aux)
  ac dec 400 10e6 600e6
  let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata tuning_{$vt}.txt response
end
.endc
.end
