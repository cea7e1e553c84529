# Design notes

Each entry is a design failure met while building gmc_bpf, with its cause and the fix. Figures
name the run that made them and whether they come from the schematic, the model or an extracted
layout. Every figure here is from the schematic. Figures marked as block benches come from unit
benches that were run while the blocks were designed, with ideal sources around the block. Those
decks are not part of the project, so the sign-off benches are the ones to rerun.

## Resonator Q far above g/g2 with no trim

With rail_aux equal to rail_tune (delta = 0) the typical core showed Q = 19.4 instead of the
g/g2 = 8 that the unit ratios give (resonator block bench at tt, ideal rails). The cause
is the drain-gate capacitance of the L = 1 um inverters, about 13 fF a unit, which adds excess
phase around the gyrator and so acts as negative damping. The fix keeps the ratio design and
moves the trim: Q = 8 needs delta of -1.5 to -2.3 % over the corners, so rail_aux sits just below
rail_tune and the ladder taps sit just above 1/3 of rail_aux.

## ngspice names that shadow functions and constants

A subcircuit parameter named `ln` failed as a formula, because `ln` is an ngspice function, and a
control vector named `c` printed the speed of light. Both were renamed.

## Operating-point values lost after an AC run

A value printed after `ac` came from the AC plot, not the operating point, because each analysis
switches the current plot. Benches now write or print operating-point values before the next
analysis.

## IM3 limited by nonlinear node capacitance

The whole analog top gives -40.4 dBc at tt for two 20 mV tones (schematic, im3 bench), inside the
specification's -40 dBc but short of the -44 dBc design budget, and -38.3 dBc at ff_hot, which
misses the stretch row. Resonator block benches with ideal rails traced the cause. IM3 moves
2 dB per dB of tone level, so it is third order, and halving the time step moved it by 0.1 dB.
At equal node swing it improves by 6 dB when Q halves. The gm1 gate and the input coupler carry
only -89 dBc. A quasi-static fit of the unit's cubic coefficients predicts -46 dBc, so most of
the product comes from the voltage dependence of the gate and junction capacitance of the 21
units, of which INV3 to INV6 are the largest share, because the MIM is only 10 % of node 1.
Longer INV3 to INV6 devices lower the static cubic term but raise the 200 MHz product and pull f0
below 208 MHz, and extra linear capacitance with more overdrive bought 3 dB for 0.9 mA more core
current. No fix was adopted in this cut. The next step is a different balance of node
capacitance (shorter devices and more MIM), traded against gm/go and the static cubic term.

## Trim ladder taps loaded by the switches and the default path

The first ladder put 120 to 170 fF of wide parallel units on every tap and reached only 39 MHz
of feedback bandwidth at ss_hot. A single string of step resistors shunted by one coarse unit
brought it to 52 MHz at 91 uA. The final ladder is made flat in frequency instead. Two MIM
capacitors across the upper and lower parts, joined at tap 8, and a 0.17 pF MIM from rail_aux to
the tap output keep the tap within 3 % of its DC ratio up to 50 MHz with a 0.3 pF load at every
code and corner, at about 31 uA (ladder block bench). Capacitors placed at the ends of the step
string failed, because their current spread the taps through the fine string (code 15 fell 23 %
by 50 MHz). The same flat response covers the case with vccd at 0, where the 100 kohm default
resistor to tap 8 is bypassed by a MIM. Note that the feed capacitor is sized for the op-amp input
of about 0.3 pF, and a load 0.1 pF away from that leaves the tap up to 8 % off at 50 MHz.

## Soft-start device with no valid noise model

At ss_cold the noise bench failed, because the kit's model gave the fully-on nfet_g5v0d10v5 that
pulled the soft start's hold node low a thermal noise of NaN, so .noise had no valid sum. That
NMOS was replaced by a res_high_po pull-down of about 170 kohm. It draws current only while the
detector holds the reference, before vdd passes the trip.

## Regulator loop and start-up

The first op-amp bias left op-amp B's mirror at 1.38 V of Vgs at ff_hot with a 0.42 V input,
which pushed the input pair into triode and cut the loop gain to 29. The mirror was widened to
40/2. A 4 pF Miller capacitor gave only 3 to 8 MHz of crossover at ss_hot bias, so it was cut to
1.6 pF with op-amp B at 2.4 times op-amp A's current, and the nulling resistor was raised from
2 to 6.5 kohm to recover the margin. During a 1 us supply ramp the reference filter was precharged
from vtune before the hold device had gate drive, and the rails peaked at 2.04 to 2.08 V. A series
switch now keeps the filter off the divider until the detector trips. At ss_cold the detector
tripped at 3.04 V, above the 3.0 V supply, and the filter settled in 18.6 to 20.8 us, so the
detector divider was set to 4:13 and the filter resistor cut to 180 kohm (regulator block
benches).

The op-amp input offset is about 2 mV (1 sigma, 10 fixed-seed samples at tt), three times the
0.67 mV budget (regulator block benches). It shifts rail_aux by up to about 0.9 % of delta at 3 sigma, which the trim takes
up at 27 C, and it costs trim range. A 320/2 input pair cut it to 0.74 to 0.86 mV but, with the first
ladder, cut the auxiliary margin to 21 to 45 degrees. With the flat ladder now in place the larger
pair can be tried again together with a rework of the compensation.

## Q drift after the 27 C trim

The drift run (make drift, schematic, tt) trims at 27 C and 3.3 V to code 7 and Q = 7.90, then
retunes vtune alone. Q is 6.96 at -20 C and 8.13 at 85 C, with gain of 10.43 and 11.65 dB. The
drift of -0.94 at -20 C breaks the +/-0.8 budget, though the specification's 6.5 to 9.5 still
holds, so the plain ratio ladder is not good enough as the offset generator. The offset must shrink
as the thresholds rise at low temperature, which points to the replica-threshold forms of the
architecture.

## Bench artefacts

A control loop that compared `$point eq low` read `low` as a vector, and `$&name` of a vector made
in an earlier plot expanded to nothing, so `alterparam` got an empty value. The benches loop over
numbers and keep such values in control variables with `set`. A command bench that passed numpy
floats to ngspice wrote `np.float64(...)` into the deck. Values are converted to plain floats.
ngspice does not expand `$ROOT` in files that it includes itself, so the system bench inlines
the d_cosim link with the path filled in. With no real falling edge on rst_n, Icarus left the
trim register unknown, so the system bench pulses rst_n once after vccd is up, as a power-on
reset does.
