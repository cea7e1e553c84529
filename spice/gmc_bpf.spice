* gmc_bpf analog top

.subckt gmc_bpf inp inn outp outn vtune
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ rail_tune rail_aux vdd vss

* reference currents
xbias ib_amp_tune ib_amp_aux ib_bleed_tune ib_bleed_aux vdd vss bias

* tuning regulator, 2/3 of vtune against 2/3 of rail_tune
xdiv_pin vtune ref_pin vtune_lo vss divider
xsoft ref_pin ref_tune vdd vss soft_start
xreg_tune ref_tune fb_tune rail_tune ib_amp_tune ib_bleed_tune vdd vss regulator
xdiv_rail rail_tune fb_tune ref_aux vss divider

* auxiliary regulator, 1/3 of rail_tune against the selected ladder tap
xreg_aux ref_aux fb_aux rail_aux ib_amp_aux ib_bleed_aux vdd vss regulator
xladder rail_aux fb_aux
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ vss offset_current trim_ladder

* replica current into the ladder, so part of delta follows the inverter overdrive
xoffset rail_tune offset_current vss offset_generator

* signal path
xcoupler inp inn core_in_p core_in_n rail_tune vss input_coupler
xcore core_in_p core_in_n outp outn rail_tune rail_aux vss gmc_resonator
.ends gmc_bpf
