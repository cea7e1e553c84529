* Rail regulator with a loop probe, for the stability bench only

* Same blocks as spice/regulator.spice, with a zero-valued probe between the op-amp and the
* follower's gate filter; the bench sets each source's AC magnitude with alter.
.subckt regulator ref fb rail ibias_amp ibias_bleed vdd vss
xamp ref fb amp_out ibias_amp vdd vss opamp
Vprobe amp_out drive dc 0 ac 0
Iprobe vss drive dc 0 ac 0
xdrv drive rail ibias_bleed vdd vss rail_driver
.ends
