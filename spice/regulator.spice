* Rail regulator with loop probe
.subckt regulator ref fb rail ibias_amp ibias_bleed vdd vss probe_v=0 probe_i=0
xamp ref fb amp_out ibias_amp vdd vss opamp

* Loop probe, a wire and an open in normal use
Vprobe amp_out drive dc 0 ac {probe_v}
Iprobe vss drive dc 0 ac {probe_i}

xdrv drive rail ibias_bleed vdd vss rail_driver
.ends
