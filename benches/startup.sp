gmc_bpf start-up from a supply ramp
.include ../spice/regulator.spice
.include fixture.spice

.param ramp=10u logic=1 droop=0 level=2.85
* supply ramp, and a droop to level from 40 us for 10 us with 1 us edges where droop=1
Vsupply vdd 0 pwl(0 0 {ramp} {vdd} {40u + 200u * (1 - droop)} {vdd}
+ {41u + 200u * (1 - droop)} {level} {51u + 200u * (1 - droop)} {level} {52u + 200u * (1 - droop)} {vdd})
Vlogic vccd 0 pwl(0 0 {ramp} {vccd*logic})
* 15 mV past the top of the pin puts op-amp A's inputs at 1.21 V
Vtune vtune_source 0 1.815
Vin drive 0 dc 0
xcode sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 vccd 0 code_select code=15

.control
save rail_tune rail_aux vdd

* supply ramps with code 15, 10 us with vccd held at 0, then droops to 2.85 and 2.5 V
foreach case 1 10 100 0 285 250
  alterparam droop=0
  alterparam logic=1
  alterparam ramp=10e-6
  let stop = 100e-6
  if $case >= 250
    alterparam droop=1
    alterparam level={$case}e-2
  else
    if $case > 0
      alterparam ramp={$case}e-6
      let stop = $case * 1e-6 + 40e-6
    else
      alterparam logic=0
      let stop = 50e-6
    end
  end
  reset
  tran 20n $&stop
  wrdata startup_{$case}.txt v(rail_tune) v(rail_aux) v(vdd)
end
.endc
.end
