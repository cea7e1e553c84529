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

## Op-amp offset and the second stage

The op-amp input offset was about 2 mV at 1 sigma, three times its budget. In a block bench of
the op-amp alone (10 fixed-seed samples at tt, inputs at 1.0 V with 8 uA of bias as op-amp A and
0.5 V with 19 uA as op-amp B) the first cut gave 1.65 and 1.79 mV. An input pair of 320/2 and a
mirror of 80/4 bring this to 0.62 and 0.66 mV, with a systematic offset below 0.1 mV at every
corner.

Scaling the second-stage NMOS with the mirror (120/4) loaded the first-stage output and cut the
margin of the tuning loop at ss_hot to 52.8 degrees (stability bench, schematic), against 83.0 in
the first cut. The second stage stays at 60/2, and the same bench then gives 68.3 degrees at
ss_hot. The larger pair adds about 0.6 pF to op-amp B's input, which the ladder's feed capacitor
must balance.

## Ladder tap loaded by the larger op-amp

The ladder keeps its tap flat in frequency with a feed capacitor from rail_aux to the tap output,
sized as r / (1 - r) times the tap load for a tap ratio r near 1/3. With the larger op-amp this
rule asked for 14 x 14 um, and the tap then rose up to 7.5 % above its DC ratio by 50 MHz at
ss_hot (ladder block bench with a 0.62 pF load, codes 0, 8 and 15 and no switch on). The feed
capacitor is 13 x 13 um, which keeps the tap within 4 % up to 50 MHz at every corner. The
low-capacitance corner reads low and the high one high, because the load is fixed while the MIM
capacitors move.

## Q drift after the 27 C trim

With the first cut's ratio ladder the drift run trimmed at 27 C and 3.3 V and then retuned vtune
alone. Q fell by 0.93 at -20 C at tt and by 1.07 at ss, outside the +/-0.8 drift budget. The
cause is that a ratio holds delta fixed while the rail_aux offset that Q = 8 needs moves with
temperature. Resonator runs with ideal rails (f0 retuned to 200 MHz, delta searched for Q = 8,
schematic) put that offset at:

| Process | -20 C | 27 C | 85 C |
|---|---|---|---|
| tt | 26.4 mV | 32.4 mV | 34.3 mV |
| ss | 24.8 mV | 32.4 mV | 38.0 mV |
| ff | 28.0 mV | 31.5 mV | 26.9 mV |

The offset generator (offset_generator) now adds a current from a replica inverter on rail_tune
to the ladder string, which lowers rail_aux by about 3 I R. At fixed gm the replica current
follows the overdrive, about -22 % at -20 C and +29 % at 85 C at tt (generator block bench).
That is more than the needed offset moves when hot, and at ff the needed offset even falls when
hot, so only part of delta comes from the replica and the rest from the ladder ratio. A fit of
the two parts to the nine points put the best replica share near 27 %, with a predicted worst
drift of about 0.72, the ss end at -20 C against the ff end at 85 C. Adding a linear
temperature coefficient, as a segment of another resistor would, did not improve the fit, so the
ladder stays on res_high_po.

Drift runs (`signoff sim signoff/gmc_bpf.toml trim --corner C --samples 0 --at temp=-20,27,85`,
schematic) give q - trim_q as follows:

| Corner | First cut | Replica share about 25 % | Replica share about 31 % (kept) |
|---|---|---|---|
| tt, -20 C / 85 C | -0.93 / +0.24 | -0.66 / -0.08 | -0.60 / -0.12 |
| ss_cold, -20 C / 85 C | -1.07 / +0.52 | -0.75 / +0.18 | -0.68 / +0.06 |
| ff_hot, -20 C / 85 C | -0.70 / -0.39 | -0.45 / -0.62 | -0.39 / -0.67 |

The replica share is set by the width of the mirror output devices (MO in offset_generator),
and the centre of the ladder by the length of Rcentre (trim_ladder). When the unit
transconductor or the node capacitance changes, the needed delta moves, and you re-centre in two
steps:

1. Run the drift at tt, ss_cold and ff_hot. Widen MO to raise the cold drift at ss, or narrow it
   to raise the hot drift at ff, until the two are about equal. The current scales with the width.
2. Run the trim bench at tt and set Rcentre so that required_delta_pct lies between codes 7 and
   8. One um of Rcentre raises every code by about 0.18 % of delta, and each 0.1 um added to MO
   lowers every code by about 0.11 %. For a move of more than about 1.5 %, move a coarse unit
   between Rtop and Rbot (about 1.6 % each) and rescale Cbot so that Ctop Rtop = Cbot Rbot still
   holds.

## Trim range against mismatch

With 16 equal steps of 0.19 % the first cut kept codes 2 to 12 over 10 mismatch samples at tt,
and a wider equal step would move Q by more than 0.5 a code. The ladder now has steps of 0.19 %
from code 4 to code 11 that grow through 0.23, 0.28 and 0.34 to 0.40 % at each end. At tt and
27 C delta runs from -4.14 % at code 0 to -0.28 % at code 15 (ladder block bench with an ideal
op-amp). The trim bench prints required_delta_pct, the delta for Q = 8 interpolated in 1/Q
between the two codes on either side.

| Trim bench, 10 samples, schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| kept code | 5 to 10 | 7 to 11 | 3 to 8 |
| required delta | -2.42 to -2.09 % (sigma 0.12 %) | -2.12 to -1.82 % (sigma 0.11 %) | -2.74 to -2.37 % (sigma 0.13 %) |
| Q at the corner | 7.83 to 8.18 | 7.12 to 7.54 | 7.22 to 7.49 |

ss_hot trims with the same process, passives, vccd and samples as ss_cold, so it keeps the same
codes. It was not run separately.

The spread of the kept code comes mostly from the regulator side, which moves the delta of every
code, and less from the core, which moves the required delta. A block bench of op-amp B's loop
with an ideal rail_tune (10 samples at tt, code 8) gave 0.24 % sigma for that shift, 0.17 % with
an ideal op-amp, 0.21 % with an ideal rail divider and 0.27 % with an ideal offset current, so
the offset current adds little. The PDK's mismatch coefficients put about 0.1 % on the ladder's
coarse units, mostly in their contact heads, so wider units are the next lever if the range gets
tight. Together with the required delta the spread is about 0.27 % sigma, and 3 sigma spans about
0.8 % either side of each corner's nominal code, which stays between codes 2 and 13.

## Rail bumps before the soft start releases

On a 100 us supply ramp at ss_cold both rails rise to about 0.6 V and fall back twice before the
soft start releases the reference. Both bumps come from circuits that run below the thresholds of
their thick-oxide devices.

1. Near vdd = 1.0 V the bias block's NMOS mirror already sinks current from the op-amp's bias
   node, but the op-amp's PMOS bias diode cannot conduct yet, so the bias node is held near vss.
   The output PMOS then has its full gate drive and pulls the follower gate up with vdd while the
   second-stage NMOS is still off, and the rails follow. At about 1.1 V the first stage has the
   headroom to take over, and with its reference held at vss it pulls the rails back down.
2. Near vdd = 1.4 V the soft start's detector passes through a false release. Its first stage
   has a weak PMOS load, so its output rises slowly and the next inverter reads it as low. That
   closes the series switch from the vtune divider and turns the hold device off, and the
   reference charges toward 2/3 of vtune until the first stage output passes the next inverter's
   threshold near 1.53 V.

On a 1 us ramp the two events overlap while the op-amp's own bias is still settling, and the
rails ring a few times before the first stage holds them. The startup bench (schematic) gives
these bump peaks, the higher of the two rails before the final rise:

| Ramp | ss_cold, first cut | ss_cold | ss_hot | tt |
|---|---|---|---|---|
| 1 us | 0.57 V | 0.89 V | 0.76 V | 0.79 V |
| 10 us | 0.64 V | 0.75 V | 0.70 V | 0.74 V |
| 100 us | 0.66 V | 0.70 V | 0.88 V | 0.70 V |

At ff_hot the first bump reaches 0.79 V at 1 us, but on the 10 and 100 us ramps the false release
lasts until the detector trips, so the rails rise with vdd from about 1.0 to 1.2 V and reach
their final value without overshoot (peak 1.818 V). No change was made, because every bump stays
below 1.0 V and the rails settle within the row at every corner. Note that the larger op-amp
raised the bump on the 1 us ramp at ss_cold from 0.57 to 0.89 V, which leaves little margin.

## Rail impedance at 2 MHz

The stability bench gives rail_aux 22.8 ohm at 2 MHz at ss_hot and rail_tune 16.2 ohm at ss_cold,
both at vtune 1.17 V, against the 15 ohm budget. The op-amp compensation cannot buy the missing
loop gain. In scratch stability runs at vtune 1.17 V and code 0 (schematic), a 24 x 24 um Miller
capacitor brought rail_aux at ss_hot to 17.1 ohm but cut the tuning margin at ff_hot to 44.4
degrees, and 23 x 23 um with a 30 um nulling resistor reached 15.6 ohm with the auxiliary margin
at ss_cold down to 10.5 degrees. The Miller capacitor stays at 28 x 28 um. The next lever is the
follower's transconductance at light load, which is set by the bleed in rail_driver.

## Bench artefacts

A control loop that compared `$point eq low` read `low` as a vector, and `$&name` of a vector made
in an earlier plot expanded to nothing, so `alterparam` got an empty value. The benches loop over
numbers and keep such values in control variables with `set`. A command bench that passed numpy
floats to ngspice wrote `np.float64(...)` into the deck. Values are converted to plain floats.
ngspice does not expand `$ROOT` in files that it includes itself, so the system bench inlines
the d_cosim link with the path filled in. With no real falling edge on rst_n, Icarus left the
trim register unknown, so the system bench pulses rst_n once after vccd is up, as a power-on
reset does.

## Core wiring load ten times the estimate

The first drawn core (two rows of 13 slots, 215 x 75 um) extracted with 290 fF of wiring on each
side of node 1 and 235 fF on node 2, against the 30 fF and 25 fF that the schematic had estimated
(`signoff extract`, capacitance only). Of node 1's load, 93 fF was p-to-n coupling, which a
differential signal sees twice, so the effective load was 391 fF a side and f0 of the core alone
at rail_tune 1.8 V fell from 315 MHz (schematic) to 253 MHz at tt and to 203 MHz at ss_hot (core
bench). Most of it sat inside the unit cell, whose output tracks ran the full cell height beside
each other and whose cross-coupled PMOS had a row of their own. The cell was redrawn with the
cross PMOS in the PMOS row on one shared rail_aux well at the axis and short output tracks, and the
array was folded into four rows on two channels with metal3 buses at a 1.6 um pitch. Node 1 now
carries 237 fF effective a side (23.7 fF of it p to n) and node 2 199 fF, matched within 0.5 %.
Of node 1's load, 164 fF is inside the 13 units that touch it, so further cuts need a different
device-level layout. The capacitors C1 and C2 were resized to take the measured wiring into
account.
