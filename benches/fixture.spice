* gmc_bpf testbench fixture
* the deck includes the regulator level first: spice/regulator.spice, or the probed copy
.include ../spice/gmc_bpf.spice
.include ../spice/section_load.spice
.include code_select.spice

.param vtune_v=1.5 code=8 in_ac=1
.param rail_tune_ac=0 rail_aux_ac=0

* filter and the next section's input
xdut inp inn outp outn vtune
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ rail_tune rail_aux vdd 0 gmc_bpf
xload outp outn rail_tune rail_aux 0 section_load

* tuning pin behind 100 ohm of source resistance
Rtune vtune_source vtune 100

* differential drive, 50 ohm a side
.include drive.spice

* rail impedance probes, zero except in impedance runs
Irail_tune 0 rail_tune dc 0 ac {rail_tune_ac}
Irail_aux 0 rail_aux dc 0 ac {rail_aux_ac}
