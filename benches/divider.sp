gmc_bpf divider, tap ratios and their flatness on rail_tune
.include ../spice/regulator.spice

.param rail_v=1.5

* The divider sits in the tuning loop as on chip: op-amp A holds tap_hi on a
* bench reference at 2/3 of the rail target, and op-amp B follows tap_lo, as
* its own loop keeps fb_aux there. The rail carries the core's current.
Vsupply vdd 0 {vdd}
xbias ib_amp_tune ib_amp_aux ib_bleed_tune ib_bleed_aux vdd 0 bias
Vref ref 0 {rail_v * 2 / 3}
xreg ref tap_hi rail ib_amp_tune ib_bleed_tune vdd 0 regulator
xdut rail tap_hi tap_lo 0 divider
xamp_aux tap_lo follow follow ib_amp_aux vdd 0 opamp
Rcore rail 0 1.4k

* AC current into the rail for the flatness run
Iprobe 0 rail dc 0 ac 1m

.control
save rail tap_hi tap_lo

* ratios at DC, as errors from 2/3 and 1/3
op
let hi_error = 100 * (1.5 * v(tap_hi) / v(rail) - 1)
let lo_error = 100 * (3 * v(tap_lo) / v(rail) - 1)
echo "rail_v = $&v(rail)"
echo "hi_error_pct = $&hi_error"
echo "lo_error_pct = $&lo_error"

* flatness of both taps at 10 MHz against 2/3 and 1/3
ac lin 1 10e6 10e6
let hi = 1.5 * v(tap_hi) / v(rail)
let lo = 3 * v(tap_lo) / v(rail)
let hi_flat = 100 * (mag(hi) - 1)
let lo_flat = 100 * (mag(lo) - 1)
let hi_phase = 180 / pi * ph(hi)
let lo_phase = 180 / pi * ph(lo)
echo "hi_flat_10mhz_pct = $&hi_flat"
echo "lo_flat_10mhz_pct = $&lo_flat"
echo "hi_phase_10mhz_deg = $&hi_phase"
echo "lo_phase_10mhz_deg = $&lo_phase"
.endc
.end
