* Rail regulator
.subckt regulator ref fb rail ibias_amp ibias_bleed vdd vss
xamp ref fb amp_out ibias_amp vdd vss opamp
xdrv amp_out rail ibias_bleed vdd vss rail_driver
.ends
