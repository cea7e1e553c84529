gmc_bpf soft start thresholds
* soft_start alone on a slow supply triangle, its input from a 100 kohm source at 2/3 of 1.8 V
Vsupply vdd 0 pwl(0 0 200u {vdd + 0.3} 400u 0)
Vref ref_source 0 1.2
Rref ref_source in 100k
xsoft in out vdd 0 soft_start

.control
save vdd out xsoft.n2
tran 100n 400u

* release and hold, read where the switch drive crosses 1 V
meas tran trip_rise_v find v(vdd) when v(xsoft.n2)=1.0 rise=1
meas tran trip_fall_v find v(vdd) when v(xsoft.n2)=1.0 fall=1
let hysteresis = trip_rise_v - trip_fall_v
echo "hysteresis_v = $&hysteresis"

* reference held at vss until the release
meas tran release_s when v(xsoft.n2)=1.0 rise=1
meas tran held_max_v max v(out) from=0 to=$&release_s
.endc
.end
