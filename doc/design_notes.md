# Design notes

Each entry is a design failure met while building gmc_bpf, with its cause and the fix. Figures
name the run that made them and whether they come from the schematic, the model or an extracted
layout. Figures are from the schematic unless an entry says that they come from the extracted
core, which every sign-off bench simulates once the core was drawn. Figures marked as block
benches come from unit benches that were run while the blocks were designed, with ideal sources
around the block. Those decks are not part of the project, so the sign-off benches are the ones
to rerun.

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

The first cut's op-amp input offset was about 2 mV (1 sigma, 10 fixed-seed samples at tt),
three times the 0.67 mV budget (regulator block benches). It shifted rail_aux by up to about 0.9 %
of delta at 3 sigma, which the trim takes up at 27 C, and it cost trim range. A 320/2 input pair
cut it to 0.74 to 0.86 mV but, with the first ladder, cut the auxiliary margin to 21 to 45
degrees. Once the ladder was flat in frequency the larger pair went in, as the next section
describes.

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

With the resized unit and Rcentre at 5.4 um, before the ladder was drawn, `make drift` (extracted
core) gave -0.34 and -0.28 at tt, -0.41 and -0.17 at ss and -0.12 and -0.68 at ff, at -20 and
85 C.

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

After the unit was resized and Rcentre lengthened to 5.4 um, the sign-off run of the final CI
(extracted core, 10 samples at every corner) kept codes 6 to 9 at tt, 7 to 10 at ss_cold and
ss_hot and 4 to 8 at ff_hot, with the required delta from -1.99 to -1.73 % at tt, -1.76 to
-1.53 % at ss and -2.24 to -1.93 % at ff. At tt and 27 C code 4 gives -2.49 %, code 7 -1.92 %, code 8 -1.72 % and code 12
-0.93 % (trim bench).

`make mismatch` ran the trim bench with 100 fixed-seed samples at tt on the extracted core. The
required delta has a mean of -1.825 % and a sigma of 0.114 %, so 3 sigma spans -2.17 to -1.48 %,
which lies between codes 5 and 10. The kept codes were:

| Code | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|
| Samples | 1 | 17 | 31 | 28 | 18 | 4 | 1 |

Q at tt over the 100 samples lies between 7.81 and 8.20.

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
rails ring a few times before the first stage holds them. The startup bench of the sign-off run
(extracted core) gives these bump peaks, the highest voltage of either rail that it later falls
back from by more than 0.1 V:

| Ramp | ss_cold, first cut (schematic) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| 1 us | 0.57 V | 0.92 V | 0.89 V | 0.82 V | 0.88 V |
| 10 us | 0.64 V | 0.74 V | 0.76 V | 0.70 V | 0.71 V |
| 100 us | 0.66 V | 0.70 V | 0.70 V | 0.88 V | 0.60 V |

At ff_hot on the 10 and 100 us ramps the false release lasts until the detector trips, so the
rails rise with vdd and reach their final value without overshoot (peak 1.818 V). No change was
made, because every bump stays below 1.0 V and the rails settle within the row at every corner.
Note that the larger op-amp raised the bump on the 1 us ramp from 0.57 to about 0.9 V, which
leaves little margin.

## Rail impedance at 2 MHz

The stability bench (schematic) gave rail_aux 22.8 ohm at 2 MHz at ss_hot and rail_tune 16.2 ohm
at ss_cold, both at vtune 1.17 V, against the 15 ohm budget. The figures of the present design are
in the datasheet (Pins, Rail impedance). The op-amp compensation cannot buy the missing loop
gain. In stability bench runs at vtune 1.17 V and code 0 (schematic) with the Miller
capacitor changed in the op-amp schematic, a 24 x 24 um Miller
capacitor brought rail_aux at ss_hot to 17.1 ohm but cut the tuning margin at ff_hot to 44.4
degrees, and 23 x 23 um with a 30 um nulling resistor reached 15.6 ohm with the auxiliary margin
at ss_cold down to 10.5 degrees. The Miller capacitor stays at 28 x 28 um. The next lever is the
follower's transconductance at light load, which is set by the bleed in rail_driver.

## IM3 of the first cut, split into its parts

The first cut's IM3 was split at tt with resonator block benches (schematic, ideal sources
around the core). The resonator with ideal rails at the trimmed rail voltages, driven through
the coupler and loaded by the next section, gave -41.2 dBc against -40.4 dBc from the whole
analog top (im3 bench, Q 7.90). Taken as the phasor difference, the rail part alone is near
-60 dBc, but it adds in phase with the largest term and so costs 0.8 dB. A quasi-static copy of
the core (the same 21 units with node capacitors 1000 times larger, run at 200 kHz, Q set to 8
by a linear negative resistor so that rail_aux keeps its trimmed ratio) gave the static part.
The capacitance part is the phasor difference between the ideal-rail and the quasi-static runs.

| Part (first cut, schematic, block benches) | tt (dBc) | ff_hot (dBc) |
|---|---|---|
| whole analog top (im3 bench) | -40.4 | -38.3 |
| resonator with ideal rails, Q 8 | -40.9 | -37.8 |
| static part | -45.7 | -38.8 |
| capacitance part | -40.7 | -45.5 |

At tt the product is mostly in quadrature with the tones, which is f0 moving with the swing
because the gate capacitance of INV1 and INV2 (43 fF a unit) falls by 0.76 per V^2 of
differential swing. At ff_hot it is mostly in phase, which is damping that rises with the swing.
Port runs on one unit showed why: the negative conductance of the cross-coupled INV4 and INV5
falls by 0.42 per V^2, against 0.13 for the self-connected INV3 and INV6, because the drain of a
cross-coupled inverter swings against its own gate.

## gm/go of INV3 to INV6 below 50 at ff_hot

At the 200 MHz tuning point of ff_hot, gm/go of INV3 to INV6 was 43.8 with L = 1 um (first cut,
inverter block bench), under the floor of 50. The PMOS of INV3 to INV6 is now 3.6/1.2 um, which
gives 52.0 at ff_hot and keeps r = 0.5. The longer PMOS also halves the compression of INV4 and
INV5 (0.22 per V^2). INV4 and INV5 longer than INV3 and INV6 cut the ff_hot product further, but
loaded node 1 so much that f0 at 1.8 V and ss_hot or the gain constant was lost. A shorter NMOS in
INV3 and INV6 than in INV4 and INV5 gave -39.7 to -40.6 dBc at ff_hot with ideal rails, but
spread the required delta over process by 3.9 %, more than the ladder's 2.85 %, so all four are
kept equal.

## f0 moving with the swing at tt

The NMOS of INV1 and INV2 is 1/0.5 um instead of 2/1 um. Its gm compresses (alpha3/alpha1 from
-0.04 to -0.11 per V^2 at the tt tuning point), which offsets the rise of f0 from the falling gate
capacitance, and its gate area drops to a quarter. At ff_hot, where the product is in phase,
the same change costs about 1 dB (ideal rails). An NMOS of 0.35 um gave 0.5 dB more at tt but
fails gm/go (43.7 at ff_hot), and the replica in the input coupler follows INV1.

## Gain constant lost to node 1 capacitance

With f0 at 1.8 V and ss_hot held near 233 MHz, K = k_in (g1 / g) sqrt(C2 / C1) falls with every
femtofarad added to node 1. The longer INV3 to INV6 add about 15 fF a unit, and 13 unit outputs
sit on node 1. A fifth gm1 element (nauta_ota_scaled, 0.45 of the unit, narrowest device 0.45 um)
restores it, and C1 is cut to 1 x 6 um so that node 2 takes most of the MIM. Moving MIM from C1 to
C2 raises K at a lower IM3 cost than a larger gm1, because it lowers the node 2 swing. In a block bench
a full fifth unit loaded node 1 enough to need less C2 and gave only +0.36 dB. Noise decides how far K is
raised. The input noise at ff_hot already misses the 25 nV/rtHz design budget, and it must stay
within the 27 nV/rtHz margin target, 10 % inside the specification's 30 nV/rtHz.

## IM3 target of -42 dBc at tt not reached

Three versions of the core were built and run on the whole analog top (schematic, im3 bench, one
sample). None reaches -42 dBc at tt with K raised by 0.5 dB, because any lever that adds
capacitance per unit of gm is bounded by f0 at 1.8 V and ss_hot, and each 1 dB of K costs 2 dB
of IM3. The third version was kept for the schematic, because it met the specification's -40 dBc at tt
with 0.8 dB of margin. Its capacitors were later recentred on the extracted core (see Capacitors
recentred on the extracted core).

| Version | C1, C2 a side | Scaled element | Coupler | IM3 tt | IM3 ff_hot | K tt | Noise ff_hot |
|---|---|---|---|---|---|---|---|
| first cut | 1 x 8 um, 2 x 12 um | none | 40 um | -40.39 | -38.29 | -6.50 | 29.3 |
| 1 | 1 x 8 um, 2 x 9.5 um | 0.6 | 50 um | -40.30 | -38.00 | -6.16 | 26.10 |
| 2 | 1 x 4 um, 2 x 10.7 um | 0.45 | 40 um | -40.02 | -38.21 | -5.90 | 26.58 |
| 3 (kept) | 1 x 6 um, 2 x 10.3 um | 0.45 | 40 um | -40.78 | -38.63 | -6.15 | 26.83 |

IM3 is in dBc, K in dB and noise in nV/rtHz. ss_cold fell from -41.6 to -38.1 dBc in the kept
version. Block benches of the second version with ideal rails show about 1.7 dB of that beyond
the cost of the higher K, and its cause is not isolated yet.

## Bench artefacts

A control loop that compared `$point eq low` read `low` as a vector, and `$&name` of a vector made
in an earlier plot expanded to nothing, so `alterparam` got an empty value. The benches loop over
numbers and keep such values in control variables with `set`. A command bench that passed numpy
floats to ngspice wrote `np.float64(...)` into the deck. Values are converted to plain floats.
ngspice does not expand `$ROOT` in files that it includes itself, so the system bench inlines
the d_cosim link with the path filled in. With no real falling edge on rst_n, Icarus left the
trim register unknown, so the system bench pulses rst_n once after vccd is up, as a power-on
reset does.

## Trim time per run

Each trim took about 2 CPU minutes at tt, and the sign-off run holds some 75 of them (the trim,
noise, power, system and model benches at five corners, and 50 mismatch samples). An operating
point takes about 1.8 s on this circuit, because plain Newton and dynamic gmin stepping fail and
true gmin stepping completes, and every ac run solves its own. The search tuned code 8 twice, once
to find the start and again as the first code of the bisection, and bracketed every retune by
80 mV on both sides with two coarse sweeps before its steps. The code search now starts from the
first tune, and a retune from a known point takes secant steps on the fine sweep, whose last
point is the answer, falling back to the bracketed search when a step leaves the range or six
points do not reach 0.1 MHz. At tt the trim went from 26 ac runs and 120 s to 14 runs and 60 s,
with the same code, Q and gain, and ss_cold and ff_hot gave the same figures as before
(`signoff sim signoff/gmc_bpf.toml trim --corner tt,ss_cold,ff_hot --samples 0`, schematic
offset generator).

A 10 Gohm shunt on every node, which lets the stability bench converge, was tried in the filter
session to spare the fallback transients at ss_cold. It did not spare them (five and six on two
samples), and it moved the nominal ss_cold trim from code 8 to code 7 and Q from 8.37 to 7.94, so
it is not used there (`signoff sim signoff/gmc_bpf.toml trim --corner ss_cold --samples 2` on a
scratch copy).

## CI time

The CI run before this design's changes took 40.5 minutes, 18 of them in the faults, where the
Miller fault's stability run at ss_cold spent about 2.5 minutes on each fallback transient. Three
changes cut the time: the stability bench converges its operating point with a 10 Gohm shunt on
every node (Miller fault at ss_cold with vccd at 0), the trim retunes by secant steps from the
first code-8 tune (Trim time per run), and the filter session's fallback transient runs 50 us
instead of 200 us (Operating point taken from a transient). In the same period fs_hot became a
fifth sign-off corner and the offset generator a sixth configuration. Two CI runs of the present
design took 39.1 and 44.5 minutes (234 and 266 CPU minutes). In the first, 1574 s went to the rows
of gmc_bpf, with 45 trims of about 143 s each under full load, and 693 s to its faults, where the INV1 fault's model bench
trims at five corners in few parallel runs. A third run, with the schematic view added (109 s for
its im3 and noise rows), took 38.5 minutes (227 CPU minutes). The README's run-time table has
each bench. Ten
mismatch samples at four corners are the specification's, so the next lever is the trim itself.
A code change still reloads the deck, which costs about 2.5 s a step and could become an alter of
two select sources; it was written but not run, and is not in the design.

## Changed blocks at the process skews

Each block changed for the steered offset generator ran its own shortest bench at the six skews
(sf and fs at -20 C, 85 C and 27 C) after the changes, drawn blocks extracted. `make
leaf-crossings` gave core_f0_high of 246.5 MHz at the worst skew (sf_hot) and core_f0_low of
126.2 MHz at fs_hot (core bench, C2 at 7.05 um), the ladder's code 8 ratio 0.33909 to 0.33929, its
spans 0.00685 to 0.00712 and 0.00621 to 0.00646 and its flatness error at most 2.68 % (recentred
ladder), the generator's output current -0.434 to 0.192 uA, and the coupler's k_in at least
0.963. The brownout bench of the thirteen-unit soft start (`signoff sim benches/crossings.toml
brownout --corner sf_cold,sf_hot,fs_cold,fs_hot,sf_typical,fs_typical`, schematic) put the
release at 2.40 to 2.81 V and the hysteresis at 0.150 to 0.171 V. Every figure lies inside the
rows that bound it at the sign-off corners.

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
device-level layout.

## Capacitors recentred on the extracted core

The kept unit sizing (third version above) had its C1 and C2 sized against the estimated wire
loads of 30 and 25 fF. With the redrawn core extracted, f0 of the core alone at rail_tune 1.8 V
and ss_hot fell to 205 MHz (core bench), under the 220 MHz row. C1 was cut to one 2 x 2 um MIM a
side, the smallest that keeps a C1 top-plate via in the layout, and C2 to two 7.2 x 7.2 um a side,
so the measured wiring now stands in for most of the MIM. That gave 233.9 MHz in the tuning bench
at ss_hot (extracted core), with IM3 of -40.75 dBc at tt and -40.17 dBc at ff_hot, but the gain at
ff_hot and 85 C fell to 10.14 dB at Q 7.23 (trim bench with --at temp=85, ff_hot, extracted core),
because the wiring sits mostly on node 1 and so lowers sqrt(C2 / C1). The ladder's Rcentre was
lengthened from 3.0 to 5.4 um, so that a typical die again keeps code 7 or 8. A narrower mirror
output in the offset generator (0.55 um) did not move the ff_hot drift at 85 C (-0.69) and made the
ss_cold drift at -20 C worse (-0.49 against -0.41), so it stays at 0.62 um. The input coupler was
grown from 40 to 50 um a side, which raised the gain at ff_hot and 85 C to 10.49 dB and cost
0.4 dB of IM3 at tt (-40.64 dBc in that run). These figures come from `signoff sim` runs of the
trim and im3 benches on the extracted core, one sample each, before the layout's last reordering
of OTA_a and OTA_b. The sign-off figure of IM3 at tt is the im3_typical row of the results table
(gmc_bpf overview, Results).

## Schematic view without the core's wiring

Once C1 and C2 were cut so that the drawn core's wiring stands in for most of their MIM, the
core's schematic still held no wire load, because a drawn block's schematic must match its layout
in LVS, which refuses ideal elements. Every sign-off bench simulated the extracted core, so
nothing judged the schematic view on which the specification binds IM3 and noise. With every block
as its schematic (signoff/gmc_bpf_schematic.toml, `signoff sim` of its im3 bench at tt) the trim
kept code 5 and reached 200 MHz at vtune 1.434 V instead of 1.539 V, with less inverter overdrive,
and IM3 at tt was -38.1 dBc against the -40 dBc of the specification. Input noise on that view
reached 29.4 nV/rtHz at ff_hot (noise bench at the five sign-off corners), against 26.7 on the
extracted core.

The core's schematic (spice/gmc_resonator.spice) now carries the drawn core's wiring as 30
estimated wire loads, taken from Magic's extraction of layout/gmc_resonator.tcl at nominal wiring
capacitance: node 1 and node 2 a side to vss and both rails, each node's p-to-n coupling, node 1
to node 2 on the same side and crossed, the gm1 inputs, and the rail straps. p and n are averaged,
and the six couplings under 1 fF of the 36 that Magic extracts are left out. `make netlists`
writes the LVS netlist (build/lvs/gmc_resonator.spice) without the Cwire lines, and
signoff/gmc_resonator.toml matches the layout against it, so DRC and LVS are unchanged.
signoff/gmc_bpf.toml names the schematic with its wire loads, so `--schematic` runs the same view
as signoff/gmc_bpf_schematic.toml. The loads must be renewed when the core's layout changes.

| Run | Schematic without wiring | Schematic with wire loads | Extracted core |
|---|---|---|---|
| im3 at tt: kept code, vtune at 200 MHz | 5, 1.434 V | 7, 1.534 V | 7, 1.539 V |
| im3 at tt | -38.10 dBc | -41.52 dBc | -41.27 dBc |
| noise, worst corner (ff_hot) | 29.43 nV/rtHz | 26.71 nV/rtHz | 26.66 nV/rtHz |
| tuning, f0 at vtune 1.8 V, ss_hot | | 231.7 MHz | 230.3 MHz |
| tuning, f0 at vtune 1.2 V, ff_hot | | 143.8 MHz | 142.1 MHz |
| core bench, f0 at rail_tune 1.8 V, tt | 334.0 MHz | 282.0 MHz | 281.5 MHz |

The schematic columns come from `signoff sim` of the im3 bench at tt and the noise bench at the
five sign-off corners of signoff/gmc_bpf_schematic.toml, and of the tuning bench of
signoff/gmc_bpf.toml with --schematic at the five corners. The core bench ran at the four corners
and the six skews of benches/skews_paired.toml with the core as its schematic, once with and once
without its wire loads (signoff/gmc_resonator.toml with --schematic, its core's schematic key set
to spice/gmc_resonator.spice and to the LVS netlist in turn). The extracted column is the sign-off
run of the results table for im3 and noise and `signoff sim` runs of the same commit for tuning
and core. With the wire loads, f0 of the whole filter on the schematic lies 0.2 to 0.6 % above the
extracted one at vtune 1.8 V and 1.1 to 2.7 % above it at 1.2 V over the five corners, and the
core bench agrees within 0.5 % at rail_tune 1.8 V and 0.9 to 2.3 % at 1.2 V over the corners and
skews, where f0 is steepest in the rail. The rest is not in the wiring, since the loads leave out
under 1 fF a node, and it was not traced further. Every core row holds on the schematic at the
skews (f0 at most 141.8 MHz at 1.2 V, at least 228.7 MHz at 1.8 V). The schematic view's noise
lies within 0.2 % of the extracted one at every corner (21.97 to 26.71 nV/rtHz).

## Crossings of the ranges

`make crossings` runs the filter's shortest benches once (one sample, extracted core and drawn
leaves, the other blocks as schematics) at the conditions that the specification's ranges allow
beyond the sign-off corners, and at the process skews. The corners are in benches/crossings.toml.
The figures below come from the design with the steered offset generator, the recentred ladder,
C2 at 7.05 um and the ninth detector unit, with the trim kept at the code nearest Q = 8. They were
made by the two runs of the crossings target, `signoff sim benches/crossings.toml tuning
stability startup trim --samples 0 -j 3 --corner
ff_cold,ff_hot_low_supply,ss_cold_low_passives,ff_hot_high_passives,fs_hot_high_passives` and
`signoff sim benches/crossings.toml tuning trim im3 stability startup --samples 0 -j 3 --corner
sf_cold,sf_hot,fs_cold,fs_hot,sf_typical,fs_typical`. The system bench at fs_hot ran on its own
(`signoff sim benches/crossings.toml system --corner fs_hot --samples 0`). The im3 bench ran at
the skews only.

| Figure | ff_cold | ff_hot_low_supply | ss_cold_low_passives | ff_hot_high_passives | fs_hot_high_passives | sf_cold | sf_hot | fs_cold | fs_hot | sf_typical | fs_typical | Limit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| process, temperature, supply, R and C | ff, -20 C, 3.6 V, low | ff, 85 C, 3.0 V, low | ss, -20 C, 3.0 V, low | ff, 85 C, 3.6 V, high | fs, 85 C, 3.6 V, high | sf, -20 C, 3.6 V, low | sf, 85 C, 3.0 V, low | fs, -20 C, 3.0 V, low | fs, 85 C, 3.0 V, low | sf, 27 C, 3.3 V, typical | fs, 27 C, 3.3 V, typical | |
| f0 at vtune 1.2 V (MHz) | 103.5 | 142.1 | 24.9 | 138.3 | 124.3 | 29.3 | 90.6 | 90.7 | 127.7 | 58.5 | 110.2 | at most 180 |
| f0 at vtune 1.8 V (MHz) | 355.0 | 302.8 | 257.8 | 295.2 | 268.9 | 280.3 | 255.0 | 322.1 | 276.3 | 265.5 | 295.9 | at least 220 |
| kept code | 6 | 6 | 6 | 6 | 4 | 4 | 4 | 6 | 6 | 5 | 5 | |
| Q at the 27 C trim | 7.87 | 7.87 | 7.89 | 7.89 | 7.95 | 8.12 | 8.12 | 7.86 | 7.86 | 7.97 | 7.92 | |
| Q after trim | 7.53 | 7.71 | 8.13 | 8.04 | 7.80 | 8.33 | 7.67 | 7.38 | 7.39 | 7.97 | 7.92 | 6.5 to 9.5 |
| change of Q from the 27 C trim | -0.35 | -0.17 | +0.24 | +0.15 | -0.16 | +0.21 | -0.45 | -0.48 | -0.47 | 0 | 0 | budget +/-0.8 |
| gain at f0, trim bench (dB) | 10.67 | 10.75 | 11.21 | 11.37 | 11.01 | 11.54 | 10.68 | 10.40 | 10.29 | 11.20 | 11.07 | 10 to 14 |
| gain at f0, system bench (dB) | | | | | | | | | 10.08 | | | 10 to 14 |
| IM3 (dBc) | | | | | | -35.9 | -45.0 | -41.2 | -38.1 | -41.5 | -40.0 | -40 at typical, stretch elsewhere |
| phase margin, tuning and auxiliary loops (deg) | 60.2, 64.8 | 58.7, 73.9 | 58.1, 70.2 | 70.8, 75.7 | 70.2, 77.6 | 54.5, 60.8 | 57.2, 71.8 | 62.3, 73.4 | 57.6, 73.6 | 63.9, 70.8 | 66.9, 75.4 | at least 45 |
| rail impedance at 2 MHz, rail_tune and rail_aux (ohm) | 4.0, 5.5 | 6.0, 10.1 | 8.9, 9.3 | 7.3, 12.2 | 7.8, 13.0 | 5.6, 6.2 | 9.0, 12.7 | 5.8, 8.3 | 6.4, 10.9 | 10.1, 12.1 | 6.7, 10.5 | budget 15 |
| start-up settle (us) | 7.8 | 8.6 | 8.3 | 14.1 | 14.2 | 7.7 | 8.6 | 8.1 | 13.8 | 10.6 | 10.8 | at most 20 |
| rail peak in start-up (V) | 1.817 | 1.828 | 1.825 | 1.841 | 1.880 | 1.830 | 1.815 | 1.833 | 1.839 | 1.818 | 1.849 | at most 1.95 |

The worst figure of each row, and what is left of the window, follow. For a row with two limits
the share is the distance to the nearer limit over the width of the window. For a row with one
limit it is the distance over the limit itself. The design's own targets are f0 of at least
230 MHz at vtune 1.8 V, gain of at least 10.5 dB in the trim bench and 10.3 dB in the system
bench, Q within 7.0 to 9.0, IM3 of -41 dBc or better at typical and a rail peak of at most 1.90 V.

| Row | Worst | Where | Left | Target met |
|---|---|---|---|---|
| f0 at vtune 1.2 V | 142.1 MHz | ff_hot_low_supply | 21 % | |
| f0 at vtune 1.8 V | 255.0 MHz | sf_hot | 16 % | yes |
| Q after trim | 7.38 | fs_cold | 29 % | yes |
| change of Q from the 27 C trim | -0.48 | fs_cold | 40 % of the budget | |
| gain at f0, trim bench | 10.29 dB | fs_hot | 7 % | no, also 10.40 dB at fs_cold |
| gain at f0, system bench | 10.08 dB | fs_hot | 2 % | no |
| IM3 at 27 C and 3.3 V | -40.0 dBc | fs_typical | 0 dB | no, -41.5 dBc at sf_typical |
| IM3 at the other skews (stretch) | -35.9 dBc | sf_cold | missed by 4.1 dB | |
| phase margin | 54.5 deg | sf_cold | 21 % | |
| rail impedance at 2 MHz | 13.0 ohm | fs_hot_high_passives | 13 % of the budget | |
| start-up settle | 14.2 us | fs_hot_high_passives | 29 % | |
| rail peak in start-up | 1.880 V | fs_hot_high_passives | 3.6 % | yes |

No block stopped working at a crossing. The Q drift at ff, 85 C with high R and C, which was
-0.94 before the steered generator, is now +0.15, and every crossing lies inside the +/-0.8
budget. The gain at fs_hot and the phase margin at two cold crossings are discussed under Margins
at the sign-off corners and the skews. The phase margins at ss_cold_low_passives and fs_cold in
the table come from the stability bench as it now stands, rerun at those two corners alone.

## Trim logic through the stock flow

At 1.60 V the sky130_fd_sc_hd cells are slower cold than hot. The setup slack of the routed qtrim
is 10.18 ns with ss_n40C_1v60 against 10.73 ns with ss_100C_1v60 (flow bench), so the flow and
the bench take the -40 C Liberty as the slow corner. The fast corner is ff_n40C_1v95, whose hold
slack (0.458 ns) is below that of ff_100C_1v95 (0.474 ns). It is the kit's fastest library, 30 mV
below the top of vccd.

The flow bench measures the derate that OpenSTA applied by timing each worst path twice, with the
constraint file's derate and without it. Cell delays gave 5.000 % on every path, but single net
delays on this block are fractions of a ps and OpenSTA keeps arrivals in single precision, so the
net derate of one path read from 4.88 to 5.19 % (routed qtrim, fast corner). The bench now sums
the cell and the net delays over all paths of a kind, which gives 4.9965 to 5.0056 %, and reports
the least of the path, cell and net derates rounded to 0.1 %, the resolution those sums allow. A
missing net derate still reads 0 %.

The first run of the flow bench stopped on a UTF-8 error because it read the routed GDS like a
report. The bench now checks only that the GDS exists and is not empty.

## Curve runs that emptied each other

`signoff sim` empties its output folder before it runs. A tuning run at ff_hot, sent to the
folder of an earlier run at tt, removed the tt records, and the curve benches would have kept only
the last bench's records had they shared build/signoff/curves. `make curves` gives each bench its
own folder under build/signoff/curves, and plot_curves.py names any folder that is missing.

## Planted circuit faults

The Miller fault puts the top plate of CC on x, the first stage's output, instead of out. CC and
RZ then form a loop from x back to x and neither regulator is compensated: the stability bench
gives pm_tune -58.3 and pm_aux -69.0 degrees at tt, -67.4 and -76.4 at ss_cold, -52.8 and -61.3
at ff_hot (stability bench with the fault's patch applied; ss_hot was not run). A second slip, CC's bottom plate on x with RZ left hanging,
gave 17.6 and 29.3 degrees at tt and was not kept.

The INV1 fault puts MP1 of nauta_ota at L = 0.35 um, which more than doubles INV1's gm in the
unit. The drawn core keeps its own sizes, so the transistor benches see the slip only in the next
section's gm1: f0 at tt moves from 88.47 to 89.16 MHz at vtune 1.2 V and from 288.21 to
291.55 MHz at 1.8 V (tuning bench, extracted core). The tuning rows cannot catch it, which is why
the fault is aimed at the model's agreement with the extracted core.

### Miller fault at ss_cold with vccd at 0

After the soft start's redesign, the Miller fault's stability run at ss_cold stopped with no
value: at vtune 1.17 V and vccd at 0 the operating point failed gmin and source stepping, and
ngspice took it from its fallback transient. The uncompensated loops oscillate in that transient,
so it ended inside a swing (rail_tune 1.147 V against 1.17 V, a second try 0.735 V), and the loop
gain about that point was below 1 at 1 kHz. Each of those fallbacks took about 2.5 minutes, which
held the fault stage of CI near 18 minutes. A nodeset of the rails found the true DC point in 11
seconds, but ngspice evaluates a nodeset's expression once, so it cannot follow vtune through the
bench's loop. The same fallback then struck the product itself at ss_cold with low R and C, where
a 2 us transient left rail_tune at 0.813 V. With vccd at 0 the select lines float, and a shunt of
10 Gohm from every node to ground (`.option rshunt=1e10`) lets gmin stepping converge there and in
the fault's case, while it moves no margin at tt by more than 0.1 degree and no rail impedance at
all. The bench keeps the fallback transient to 2 us as a guard, skips the loop runs of any
condition whose rail_tune lies more than 5 mV from vtune, and the post counts that condition as
having no margin. With the fault applied, ss_cold gives pm_tune -67.7 and pm_aux -75.5 degrees at
the true operating point in 3.1 minutes, and the product at ss_cold with low R and C 58.1 and
70.2 degrees (`signoff sim signoff/gmc_bpf.toml stability --corner ss_cold` on a patched copy,
and `signoff sim benches/crossings.toml stability --corner ss_cold_low_passives`).

## Model that handed back the core's own admittance

The first model bench measured the admittance matrix of the loaded extracted core (gate, node 1
and node 2) and stored the core less the units as the passive part. Units plus passive part then
gave the core's own matrix, so f0 agreed within 0.05 % at every corner whatever the units did: with
MP1 of the unit at L = 0.35 um the model still met the extracted core within 0.04 % at tt. The
model now takes only capacitance from the loaded core (wiring, MIM and the units' own capacitance,
less the units' capacitance from the unit runs) and the coupler's bias conductance at the gate. The
node conductances and both transconductances of the gyrator come from the unit and the scaled
element alone. With that change the same fault gives an f0 error of 88 % at tt (model bench).

## Model f0 low by 1.4 to 1.8 %

The model's f0 lay 1.67 % (tt), 1.46 % (ss_cold), 1.35 % (ss_hot) and 1.78 % (ff_hot) below the
extracted core in the sign-off run, each at vtune 1.8 V and code 8, where the error is largest
(model bench, with every tuning point in the model records). Its Q was 1.7 to 3.2 % low. The
kit's xschem symbols give each device nrd and nrs of 0.29 / W squares of diffusion, and Magic's
extraction gives none, so each unit in the extracted core has more gm than the schematic unit. The model keeps the schematic unit, which is the block whose faults it must show, and the
row was met with 0.2 % to spare at ff_hot. The difference also says that the extracted core
leaves out about 1 % of f0 of diffusion resistance. The present figures are the model_f0 row of
the results table (gmc_bpf overview, Results).

## Model IM3 far below the im3 bench

The first model took each unit's alpha3 with both ports held, and the voltage dependence of each
node capacitance alone. It gave -48.3 dBc at tt against -41.1 dBc from the im3 bench (-48.4
against -37.1 at ss_cold). At tt the static part (gm compression, which lowers f0 with the swing)
and the capacitance part (falling gate and junction capacitance, which raises it) are of similar
size and cancel, so small errors in either move the sum by several dB. Adding the transfer
capacitance and the cross terms of both node voltages to the charge gave -45.7 dBc. The rest came
from the units' static cubic, which with the output held misses the dependence of each unit's
current on its output voltage. The model now takes both cubics from the loaded extracted core, as
conductance and capacitance matrices at differential offsets of node 1 and node 2, fitted
together. The fit range was chosen against the im3 bench: offsets of +/-0.3 V gave -40.8 dBc at tt
but -37.0 at ff_hot (bench -40.3), +/-0.1 and +/-0.15 V gave -43.0 and -42.7 at tt, and +/-0.2 V,
the peak swing of the two tones at the nodes, put tt, ss_cold and ff_hot within 2 dB. The model's
IM3 is therefore fitted, not predicted, in its choice of range. Once the node conductances came
from the unit runs (above), the model gave -42.9, -39.4, -45.0 and -39.5 dBc at tt, ss_cold,
ss_hot and ff_hot against -41.1, -37.1, -43.7 and -40.3 from the im3 bench (sign-off run), so
ss_cold is now 2.3 dB off, and only tt is compared against its 2 dB target. Rail ripple at the 2 MHz tone
spacing is not modelled, because the model's rails are ideal.

## Model bench artefacts

The first unit fit gave a negative gm, because wrdata writes a scale column before every vector.
The bench reads three columns for each complex vector. Each later measurement point took longer
(1.6 s at the first, 10 s at the twelfth) because ngspice kept every plot, so the bench runs
`destroy all` at each point. Setting each trim code of the rail law with alterparam and reset
reparsed the deck 16 times (31 s), so the select sources are altered and rail_tune is swept in DC
(1.3 s). A noise run failed when its input source had no AC value, so the block's input source gets
one, and the hold resistors are noiseless.

## Soft start hold and hysteresis

The soft start's detector had a weak PMOS load, so below about 1.5 V its first stage could not
pull its output up and the next inverter read it as low. The reference then charged toward 2/3
of vtune before the supply had passed the trip, and the detector had no hysteresis, so a droop
of vdd through the trip toggled the release.

The PMOS load was replaced by a res_high_po load (RL), which holds the first stage's output at
vdd from 0 V, and a res_high_po pull-down on the release node keeps it low while vdd is below the
inverters' thresholds. With the first stage kept (nfet_g5v0d10v5 W 10 L 1) and RL at 200 um, the
rising trip spread from 2.39 V at sf_hot to 3.36 V at fs_cold, above the 3.0 V supply, because
the trip then sits near the threshold of that NMOS and follows its process and temperature
(brownout bench on the schematic soft start, nine corners including ff_cold and the four skews).
Sizing the first stage to W 1 L 2 with RL at 80 um puts its trip current near the point where
the NMOS's gate voltage changes least with temperature, and the spread fell to 2.46 to 2.75 V.

The first hysteresis switch (MPY, shorting the top unit of the detector divider) took its gate
from the first stage's output. It turned off again as soon as that output rose past one PMOS
threshold below vdd, before the next inverter flipped, so the hysteresis was only 0.02 to 0.09 V.
Its gate now comes from the hold node, two inverters later, so it turns off only after the
release has ended, and with twelve equal units (eight below the detector node) the hysteresis was
0.18 to 0.20 V. At fs, 85 C with low R the rising trip then sat above 2.9 V, the release row's
limit, so a ninth unit went below the detector node (thirteen in all). The thresholds per corner
are in the datasheet (Power-up and brown-out). At the five sign-off corners the release lies at
2.44 to 2.81 V and the hysteresis at 0.15 to 0.17 V (brownout bench, schematic soft start).

The start-up bench adds two droops after start-up, to 2.85 V and to 2.5 V for 10 us, with vtune
at 1.815 V and code 15. The first must move neither rail by more than 1 % (droop_shift), and after
the second both rails must be back within 1 % inside the settle limit of 20 us (droop_recovery,
counted from the supply's return, 0 when the rails never left the band). From `signoff sim
signoff/gmc_bpf.toml startup --corner tt,ss_cold,ss_hot,ff_hot,fs_hot --samples 0` (the run of
`make guide`, drawn blocks extracted, the soft start and regulators schematic):

| Corner | Settle after power-up (us) | Rail peak (V) | Droop to 2.85 V, largest move (%) | Droop to 2.5 V, recovery (us) |
|---|---|---|---|---|
| tt | 10.6 | 1.817 | 0.17 | 0 |
| ss_cold | 13.2 | 1.819 | 0.05 | 0 |
| ss_hot | 14.1 | 1.816 | 0.06 | 0 |
| ff_hot | 8.3 | 1.831 | 0.31 | 0 |
| fs_hot | 13.8 | 1.840 | 0.07 | 8.5 |

At fs_hot the 2.5 V droop passes below the falling threshold (2.65 V there), so the soft start
holds the reference at vss during the droop, and the rails are back within 1 % 8.5 us after the
supply returns.

## Flow derate read back short of 5 %

The flow bench read a derate of 4.9965 % on the nets with the constraints set to 5 %, because
OpenSTA keeps sub-ps net delays in single precision, and rounded it to 5.0 %, so a derate of
4.95 % would also have passed. The constraints now set 5.2 %, the bench prints the least derate
unrounded, and the flow bench gives 5.198 % at the last run.

## Input coupler and divider drawn

The input coupler and the divider are drawn by layout/input_coupler.tcl and layout/divider.tcl
from the kit's device generators, and each passes its own sign-off run (signoff/input_coupler.toml
and signoff/divider.toml, SIGNOFF PASS) with zero DRC errors in both decks and an LVS match. In the
coupler the two MIM banks and the two bias resistors are mirror images about the axis, with the
replica inverter on the axis below the resistors. The divider is one row of eight equal resistors
(six units and a dummy at each end with both heads on vss, which LVS drops) beside a chain of three
MIM columns, one a step, in which each step's bottom-plate strap faces the next step's top plate.

The kit's MIM generator stops at 30 um a side, so the schematics now hold each coupling capacitor
as four 25 x 25 um units and each divider step as four 19.5 x 19.5 um units, with the same area
as before. The high-resistance poly generators each draw one fixed width, so the divider's 2 um
units are drawn by the 1.41 um generator with its width limit lifted (wmax 0). Its drawing rules
are those of every width, and Magic extracts the result as sky130_fd_pr__res_high_po with w = 2,
as the schematic has it. The estimated wire loads (Cwire) are gone from both schematics.

The extracted figures below come from `signoff extract` and the pex check of each leaf's sign-off
run (capacitance only, nominal wiring).

| Figure | input_coupler | divider |
|---|---|---|
| size | 63.7 x 122.4 um, 7,801 um2 | 97.9 x 136.6 um, 13,384 um2 |
| extracted wiring in all | 593 fF | 537 fF |
| bottom plate to vss | 49.9 fF on pad_p, 49.9 fF on pad_n | 35.1 fF on tap_hi (C1), about 34 fF on tap_lo (C2) |
| wiring to vss of the outputs | 6.3 fF on in_p, 6.3 fF on in_n, 0.1 fF from in_p to in_n | 7.8 fF on top |
| metal4 over each top plate, counted against the bottom plate | 232 fF a side | 147 fF (C1), 154 fF (C2), about 154 fF (C3) |

Magic counts the metal4 of each top plate against the metal3 bottom plate below it, although the
capm plate between them shields that path. The count sits in parallel with each MIM and adds 4.5
to 5 % to it. It is nearly equal on the three divider steps, so it barely moves the capacitive
division, and in the coupler it raises k_in by about 0.15 % (estimate). The C2 and C3 figures are
split from the 188 fF that extraction puts between tap_lo and vss, taking C2's bottom plate as
equal to C1's.

The rows of each leaf (sign-off runs of the leaf configurations):

| Row | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| k_in at 200 MHz, worst of rail_tune at 1.2, 1.5 and 1.8 V | 0.968 | 0.973 | 0.972 | 0.963 | at least 0.94 |
| tap_hi error from 2/3, 10 mismatch samples at tt | -0.079 to 0.042 % | | | | within 0.2 % |
| tap_lo error from 1/3, 10 mismatch samples at tt | -0.114 to 0.119 % | | | | within 0.2 % |

k_in is lowest at rail_tune 1.8 V at every corner. The gates sit on the replica's trip point
exactly (the resistors carry no current), between 0.714 V (ss_cold) and 0.795 V (ff_hot) at
rail_tune 1.5 V, and 20 to 24 mV above node 1 of the gm1 load. Over the 10 samples the tap errors
have a sigma of 0.034 % (tap_hi) and 0.083 % (tap_lo), so 3 sigma of tap_lo is about 0.25 %, past
the 0.2 % budget. Only tap_hi sets rail_tune against vtune, and tap_lo's error moves the offset of
rail_aux, which the Q trim takes up.

`make leaf-crossings` ran each leaf's bench once at sf and fs, each cold and hot at 3.0 V with low
R and C and at 27 C and 3.3 V (benches/input_coupler_crossings.toml and
benches/divider_crossings.toml, extracted leaves, one sample).

| Figure | sf_cold | sf_hot | sf_typical | fs_cold | fs_hot | fs_typical |
|---|---|---|---|---|---|---|
| k_in | 0.966 | 0.965 | 0.969 | 0.963 | 0.963 | 0.967 |
| gate bias at rail_tune 1.5 V (V) | 0.651 | 0.701 | 0.672 | 0.812 | 0.859 | 0.832 |
| tap_hi flatness at 10 MHz (%) | -13.0 | -13.3 | -12.2 | -13.0 | -13.3 | -12.2 |
| tap_lo flatness at 10 MHz (%) | -15.5 | -15.8 | -14.7 | -15.5 | -15.9 | -14.7 |

Both rows hold at every skew. The tap ratios without mismatch stay within 1e-10 %, because the
extraction adds no resistance.

### The division is not flat at 10 MHz

The divider's bench runs it inside the tuning loop, with op-amp A on tap_hi and op-amp B following
tap_lo. At 10 MHz both taps fall 12 to 16 % below their DC ratio (-12.2 % on tap_hi and -14.7 % on
tap_lo at tt, with 1.3 and 2.3 degrees of lag), because the input pairs of the op-amps (W 320 L 2
um) load the taps against 3 pF steps. The schematic divider gives -11.9 % and -14.1 % in the same
bench (`signoff sim signoff/divider.toml divider --corner tt --schematic`), so the layout adds only
0.3 to 0.6 %. The stability bench always carried this load, so the phase margins include it. The
steps were not resized, since a flat division would change the loop's crossover and that belongs
with the regulator's own sizing.

### The next section's coupler loads node 1

The coupler's pads are node 1 of the section before, and each pad now carries its extracted
49.9 fF of bottom plate, which the schematic MIM never had. With both leaves extracted in
signoff/gmc_bpf.toml, f0 at vtune 1.8 V and ss_hot fell to 229.8 MHz (`signoff sim
signoff/gmc_bpf.toml tuning --corner ss_hot`), from 233.6 MHz in the same bench run from a
scratch copy of the configuration with the coupler as its schematic. That is under the 230 MHz
margin target and above the specification's 220 MHz. The trim bench at ff_hot gives a gain of
10.21 dB at Q 7.22 (`signoff sim signoff/gmc_bpf.toml trim --corner ff_hot --samples 0`),
against 10.36 dB in the last sign-off run. The core bench, which now also simulates the
extracted coupler, gives core_f0_high of 227.2 MHz at ss_hot (signoff/gmc_resonator.toml,
against 230.2). The model bench still agrees, with f0 errors of 1.68 % at tt and 1.78 % at
ff_hot (`signoff sim signoff/gmc_bpf.toml model --corner tt,ff_hot --samples 0`). The bottom
plate follows the MIM area, which k_in and the gain at ff_hot fix, so the coupler cannot give the
capacitance back. Recentring C2 on the larger node 1 load is the remaining lever.

C2 went from 7.2 to 7.05 um a side (layout/gmc_resonator.tcl and spice/gmc_resonator.spice), which
gives f0 at vtune 1.8 V of 230.3 MHz at ss_hot in the CI run's tuning bench, with the offset
generator and the ladder drawn as well. A smaller C2 lowers the gain by the square root of C2 over
C1, so C2 sits at the smallest value that holds the target.

### Failures on the way

1. The first extraction of the coupler found eight separate MIM top plates. The metal4 across each
   gap reached 0.2 um into the plates' 0.395 um margin of bare metal3. The bridge now reaches 0.5
   um into each unit.
2. Extraction then reported floating metal4 pieces, because the strap filler in each gap stopped
   0.06 um short of the generator's bottom-plate strap. The filler now overlaps the strap by 0.1 um.
3. The first leaf configurations listed the bench loads (the gm1 units, the op-amps, the rail
   driver and the bias) as cells with no layout, and signoff would not judge a row whose bench uses
   a cell that is not drawn. The loads are now included as their schematic netlists under [spice],
   as the core's configuration includes its load.
4. The coupler's bench sets rail_tune and rail_aux itself and never uses the corner's vdd, which
   signoff refuses without a reason. The row now gives one: the regulators hold the rails whatever
   vdd is.

## Trim ladder drawn in equal segments

layout/trim_ladder.tcl draws the ladder as two arrays of res_high_po in one orientation, each
with a dummy at both ends. The 59 coarse units (2.85 x 7.6 um, Rtop from the left) form one row,
and the 82 step segments (1.41 x 0.6 um) the row below it, with the 16 switches under their taps,
Rdefault turned along the row above and the MIM capacitors on top. Rcentre (2.85 x 5.7 um) stands
alone beside the step array, because its length is the fine centring lever. The script keeps the
unit counts, the centre length and the segment counts as variables at its top.

The graded steps of unequal length could not form one array, so each step is now a whole number
of equal segments: 8, 7, 6 and 5 from code 0 to code 4, 4 up to code 11, and 5, 6, 7 and 8 up to
code 15. Two more segments of the same array form the shunt, so the segment counts alone set the
law. A 0.5 um segment gave a centre step of 0.18 %, so the segment is 0.6 um long, and Rcentre
grew from 5.4 to 5.7 um to put codes 7 and 8 back where they were. Delta by code, from the ladder
block bench at tt (op-amp B's loop closed by an ideal amplifier, rail_tune at 1.53 V, the offset
generator's 0.32 uA into inject), in %:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| graded lengths, schematic | -3.78 | -3.37 | -3.02 | -2.74 | -2.50 | -2.31 | -2.11 | -1.92 | -1.73 | -1.54 | -1.35 | -1.16 | -0.93 | -0.65 | -0.31 | 0.09 |
| equal segments, extracted | -3.73 | -3.34 | -3.00 | -2.72 | -2.49 | -2.30 | -2.11 | -1.92 | -1.73 | -1.54 | -1.34 | -1.15 | -0.91 | -0.62 | -0.27 | 0.15 |

The steps run from 0.39 % at code 0 through 0.19 % over codes 4 to 11 to 0.42 % at code 15. In
the same bench one coarse unit moved from Rtop to Rbot lowers every code by 4.6 % of delta (code
8 from -1.73 to -6.34 %), and one moved back raises every code by 5.1 %, with the steps scaled by
-9 % and +10 %. The schematic's earlier rule of 1.6 % a unit was three times too small. One um of
Rcentre still moves every code by 0.185 %.

With about 8 kohm from the ends of the step string to tap 8, against about 0.7 kohm before, t[0]
and t[15] stopped following tap 8 above a few MHz, and the substrate capacitance of Rtop pulled
them down. The first extracted ladder fell 9.0 % below its DC ratio at 50 MHz at code 0 and 5.5 %
at code 15 (ladder bench conditions, 0.64 pF on the tap). Capacitors across the two halves of the
string (1 pF from t[0] to t[8] and from t[8] to t[15]) left code 0 at -6.6 %. A MIM from rail_aux
to t[0] (Cstring) feeds the missing current instead. At 9.5 x 9.5 um it overshot to +6.8 %, and
at 8 x 8 um with Cfeed cut from 13 to 12.5 um, to take off the 1 to 2 % that Cstring adds to every
code, the largest change is 2.1 % at the four corners.

Two slips cost a run each. A via3 onto t[0]'s pad without the via2 below it left Cstring's top
plate open, which LVS reported as an extra net. Scratch decks run outside signoff without `set
ngbehavior=hsa` gave a change of 2.96 % at 50 MHz where the ladder bench gave 6.83 % on the same
netlist, while the DC ratios agreed to 1e-5, so AC scratch runs now use the start-up file of a
sign-off run.

The extracted ladder is 205.8 x 70.8 um (14,555 um2) with 722 fF of wiring in all. The tap output
carries 137 fF: 81 fF to t[8] and 17 fF to rail_aux, in parallel with Cdefault and Cfeed, and
28 fF to vss. The schematic's 20 fF estimate on the tap was removed.

The ladder bench (`signoff run signoff/trim_ladder.toml`, and `make leaf-crossings` for the
skews) drives the extracted ladder alone: rail_aux at 1.5 V from a native follower, selects
through kit buffers from vccd, 0.32 uA into inject and a 0.64 pF MIM on the tap. The skews pair
the slow NMOS (sf) with 3.0 V, vccd 1.62 V and high R and C, the fast NMOS (fs) with 3.6 V, vccd
1.98 V and low R and C, and run each also at 27 C and 3.3 V.

| Corner | ratio at code 8 | code 0 less code 8 | code 8 less code 15 | change to 50 MHz |
|---|---|---|---|---|
| tt | 0.33922 | 0.006984 | 0.006328 | 1.69 % |
| ss_cold | 0.33953 | 0.006975 | 0.006323 | 2.11 % |
| ss_hot | 0.33965 | 0.006821 | 0.006183 | 2.05 % |
| ff_hot | 0.33889 | 0.006987 | 0.006331 | 2.08 % |
| sf, -20 C | 0.33955 | 0.007016 | 0.006359 | 2.58 % |
| sf, 27 C | 0.33922 | 0.006987 | 0.006330 | 1.85 % |
| sf, 85 C | 0.33967 | 0.006860 | 0.006217 | 2.54 % |
| fs, -20 C | 0.33879 | 0.007118 | 0.006449 | 2.61 % |
| fs, 27 C | 0.33922 | 0.006981 | 0.006326 | 1.98 % |
| fs, 85 C | 0.33888 | 0.006955 | 0.006301 | 2.64 % |

Every skew meets the rows of signoff/trim_ladder.toml.

With the extracted ladder in signoff/gmc_bpf.toml, the trim bench (`signoff sim
signoff/gmc_bpf.toml trim --samples 0`, extracted core and ladder) keeps the figures of the
graded ladder within 0.02 in Q and 0.02 dB in gain:

| Corner | kept code | Q | gain (dB) | Q change from the 27 C trim | required delta |
|---|---|---|---|---|---|
| tt | 7 | 7.814 | 11.15 | 0.00 | -1.83 % |
| ss_cold | 9 | 7.758 | 11.23 | -0.41 | -1.61 % |
| ss_hot | 9 | 8.009 | 11.37 | -0.16 | -1.61 % |
| ff_hot | 6 | 7.239 | 10.35 | -0.67 | -2.05 % |

Ten mismatch samples at tt (`--samples 10`) kept codes 6 to 10 with Q from 7.80 to 8.19 and gain
from 11.17 to 11.61 dB. The stability bench at ss_hot (`signoff sim signoff/gmc_bpf.toml
stability --corner ss_hot`) gives pm_aux_deg of 79.39 against 79.46 with the graded schematic
ladder, and rail_aux 22.96 ohm at 2 MHz.

## Process skews

The trim and the offset generator were shaped on tt, ss and ff, where both device types move
together. The skew corners move them apart, and in this kit they move the PMOS further than ss and
ff do. The kit's sf corner has a fast NMOS and a slow PMOS (at 27 C and the trimmed rail the unit's
Vtn is 0.490 V and its Vtp magnitude 0.616 V, against 0.532 and 0.461 V at tt), and fs the reverse
(0.573 and 0.299 V). `make crossings` now also runs the tuning, trim, im3, stability and startup
benches at six skew corners of benches/crossings.toml. Each cold and hot skew takes the supply and
passives that stressed it most in trial runs of all four combinations (trim, tuning, stability and
startup benches, extracted core). Supply moved Q and gain by less than 0.02, so supply was chosen on
the loops and start-up, and passives on gain and Q. At fs and 85 C, high R and C gave the larger fall
of Q (-1.40) and low R and C the lower gain (9.50 against 9.76 dB), and low R and C was kept because
gain is the row that fails.

The table comes from `signoff sim benches/crossings.toml tuning trim im3 stability startup --corner
sf_cold,sf_hot,fs_cold,fs_hot,sf_typical,fs_typical --samples 0 -j 3`, one sample, extracted core.
The system row comes from the system bench at fs_hot and fs_typical in a separate run. The margin
targets are the project's own. These figures predate the steered offset generator and
are kept as the record of the failures below. The present figures are under Crossings of the
ranges.

| Figure | sf_cold | sf_hot | fs_cold | fs_hot | sf_typical | fs_typical | Specification | Target |
|---|---|---|---|---|---|---|---|---|
| process, temperature, supply, R and C | sf, -20 C, 3.6 V, low | sf, 85 C, 3.0 V, high | fs, -20 C, 3.0 V, high | fs, 85 C, 3.0 V, low | sf, 27 C, 3.3 V | fs, 27 C, 3.3 V | | |
| f0 at vtune 1.2 V (MHz) | 30.2 | 89.5 | 88.4 | 129.1 | 59.9 | 111.2 | at most 180 | |
| f0 at vtune 1.8 V (MHz) | 284.8 | 252.3 | 319.4 | 281.4 | 268.8 | 301.2 | at least 220 | 230 |
| kept code | 8 | 9 | 9 | 6 | 8 | 8 | | |
| Q at the 27 C trim | 8.17 | 7.89 | 8.03 | 7.83 | 7.82 | 8.12 | | |
| Q after trim | 7.41 | 7.92 | 8.53 | **6.64** | 7.82 | 8.12 | 6.5 to 9.5 | 7.0 to 9.0 |
| change of Q from the 27 C trim | **-0.76** | +0.02 | +0.49 | **-1.19** | 0 | 0 | budget +/-0.8 | |
| gain at f0, trim bench (dB) | 10.69 | 11.38 | 12.07 | **9.50** | 11.21 | 11.45 | 10 to 14 | 10.5 |
| gain at f0, system bench (dB) | | | | **9.32** | | 11.23 | 10 to 14 | 10.3 |
| IM3 (dBc) | -38.4 | -43.4 | -37.4 | -40.4 | -41.5 | **-39.2** | -40 (binding at typical) | -41 |
| phase margin, tuning and auxiliary loops (deg) | 54.5, 59.5 | 68.8, 79.8 | 72.9, 73.7 | 57.5, 73.6 | 63.8, 70.7 | 66.8, 76.0 | at least 45 | |
| rail impedance at 2 MHz, rail_tune and rail_aux (ohm) | 5.7, 6.3 | 15.0, 21.9 | 9.9, 13.8 | 6.5, 10.8 | 10.2, 12.3 | 6.7, 10.4 | budget 15 | |
| start-up settle (us) | 7.3 | 13.5 | **22.7** | 8.4 | 10.1 | 10.7 | at most 20 | |
| rail peak in start-up (V) | 1.814 | 1.814 | 1.814 | 1.814 | 1.814 | 1.814 | at most 1.95 | 1.90 |

Three rows of the specification are missed at a skew: gain at fs_hot, IM3 at fs at 27 C and 3.3 V,
and start-up settling at fs_cold. The causes below come from block runs (scratch decks, ideal rails
at the rails that the trim bench found, schematic unit) and from the model bench.

### Q drift and gain at fs and 85 C

Q = 8 needs a fixed net damping. Block runs of one unit show that the cross pair must fall short of
the load pair by (kappa g - Go), where g is the unit's gm, Go the output conductance of its three
inverters and kappa lies between 4.8 and 5.5 % at every process and temperature. The offset that
rail_aux needs is that conductance divided by S, the slope of the cross pair's conductance with
rail_aux. Every PMOS of the unit runs with its drain at its gate, so its margin to the triode edge
is its own threshold. At fs that threshold is small and falls further when hot, so Go rises steeply
and the offset that Q = 8 needs falls:

| Unit at the trimmed rail | Vtp (V) | trip point (V) | Go (uS) | S (uS/mV) | offset needed (mV) | replica current (uA) | gm/go, INV3 |
|---|---|---|---|---|---|---|---|
| tt, -20 / 27 / 85 C | 0.55 / 0.46 / 0.35 | 0.74 / 0.76 / 0.78 | 5.6 / 6.2 / 7.4 | 0.224 / 0.188 / 0.156 | 23.8 / 28.0 / 28.2 | 0.26 / 0.32 / 0.39 | 75 / 70 / 60 |
| sf, -20 / 27 / 85 C | 0.71 / 0.62 / 0.51 | 0.69 / 0.70 / 0.73 | 5.2 / 5.8 / 6.6 | 0.243 / 0.200 / 0.164 | 18.4 / 24.4 / 28.5 | 0.22 / 0.28 / 0.35 | 78 / 74 / 67 |
| fs, -20 / 27 / 85 C | 0.39 / 0.30 / 0.19 | 0.79 / 0.81 / 0.84 | 6.4 / 7.4 / 9.9 | 0.202 / 0.172 / 0.146 | 28.8 / 28.6 / 16.8 | 0.31 / 0.36 / 0.44 | 69 / 60 / 45 |

Between -20 and 85 C the needed offset rises by 4.4 mV at tt, 7.8 mV at ss and 10.1 mV at sf, and
falls by 2.1 mV at ff and 12.1 mV at fs. The offset generator delivers the same rise of about
5.5 mV at every corner, because its replica current follows the overdrive alone. At fs and 85 C
rail_aux therefore sits 14 to 15 mV too low, and with about -0.10 of Q a millivolt Q falls by 1.2 to
1.4 and the gain below 10 dB. The same law leaves sf at -20 C 4 mV short (-0.76). Note that gm/go
of INV3 to INV6 falls to 45 at fs and 85 C, under the floor of 50.

No share of the present replica current can fix this. fs and sf need slopes of opposite sign at
the same temperature, 16 mV apart at 85 C, and a common slope leaves at best about +/-8 mV, or about
+/-1 in Q. A longer PMOS would lower Go, but the capacitance it adds per unit of gm costs f0 at
vtune 1.8 V at ss_hot, which has 6 % left. Raising the trim target buys gain at fs_hot but costs
IM3 at fs_typical (0.3 to 0.6 dB for a target of 8.3) and pushes fs_cold toward the top of the Q
window. A tracking law whose temperature slope carries the sign of the skew, taken from the replica's
trip point against half of rail_tune, fits the five processes at -20 and 85 C and the four skew
crossings within 3.2 mV in a fit to the block-run currents. That change of the offset generator is an architecture change and goes to a
design review before it is built.

### IM3 at fs and 27 C

The model bench at 27 C and 3.3 V (`signoff sim benches/crossings.toml model --corner
tt,sf_typical,fs_typical --samples 0`) splits the product into its static and charge parts:

| Model bench | tt | sf_typical | fs_typical |
|---|---|---|---|
| IM3, model (dBc) | -42.9 | -44.5 | -39.2 |
| IM3, im3 bench (dBc) | -41.1 | -41.5 | -39.2 |
| static part (dBc) | -43.1 | -42.1 | -38.7 |
| charge part (dBc) | -40.5 | -39.5 | -42.6 |
| unit alpha3 / alpha1 (1/V^2) | -0.41 | -0.56 | -0.36 |

At tt and sf the static and charge parts partly cancel. At fs the static part is 4.4 dB larger
than at tt while the unit's own cubic is smaller, so the extra term comes from the node
conductances, where the cross pair's negative conductance compresses with the swing as its PMOS
nears triode (see IM3 of the first cut, split into its parts). The lever is again the PMOS of INV4
and INV5. A longer cross pair was tried earlier and lost f0 at vtune 1.8 V at ss_hot, so no fix is
proposed here, and a higher trim target would make this row worse.

### Start-up settling at fs and -20 C

The soft start's detector releases the reference when the NMOS of its first stage overcomes a long
PMOS load. A DC sweep of soft_start alone puts the release at 2.97 V of supply at fs_cold, against
2.75 V at ss_cold, 2.68 V at fs_typical and 2.30 V at tt, because the skew makes that NMOS slower and
the load faster. On a 100 us ramp to 3.0 V the rails start to rise only after the ramp ends, and
settle 22.7 us after the ramp passes 90 %. At 3.6 V the same corner settles in 13.3 us. A release
at 2.97 V leaves no room for the detector's own mismatch, so the part can fail to start at 3.0 V.
Raising the detector's divider ratio from 4/13 to about 0.32 puts the fs_cold release near 2.85 V
and lowers every other release by 4 %. The lower end must then be checked at ss_hot (1.90 V) and at
the fast-NMOS corners, where the DC sweep from 1.0 V found no release point.

## Datasheet runs

### Operating point taken from a transient

The first code-settling run at ss_cold read rail_tune 51 mV below vtune at code 7, and Q of 6.92
at code 8 where the next run gave 7.32. After a reset at -20 C and 3.0 V, ngspice's gmin and source
stepping both failed, and ngspice took the operating point from its fallback transient of 10 us,
which it reports only as a note. That transient ends before the soft start's reference filter
settles (ref_tune 1.076 V against 1.105 V on ref_pin). A second op from that state failed the same
way. Every bench that runs the filter in one session (the trim and every bench that trims) now sets
that fallback transient to 50 us (`optran 1 1 1 100n 50u 0`), which settles the reference, and
fails when rail_tune lies more than 5 mV from vtune at an operating point. A first setting of
200 us made each fallback take about 50 s, and mismatch samples at ss_cold meet two to five of
them, so a sample took up to 440 s. With 50 us the first four samples at ss_cold kept the same code,
Q and gain (Q within 0.002) and took 150 to 190 s (`signoff sim signoff/gmc_bpf.toml trim --corner
ss_cold --samples 4` with each setting).

### Settling judged against the record's own end

The first settle-time measurement took the final value from the last 2 us of the record, so a slow
drift that was still moving at the end counted as settled. Its unit test with a 5 us time
constant passed where it should have failed. The final values now come from the operating point
at the new code, and a record that ends outside the band fails.

### Input conductance below zero

The pin bench first converted the input impedance into a parallel R and C and refused a negative
resistance. At tt the parallel conductance is negative from about 170 to 190 MHz, because the gm1
gates see node 1 through their drain-gate capacitance. The bench now reports the conductance with
its sign, next to the capacitance.

## Offset generator drawn

layout/offset_generator.tcl draws the generator from the kit's device generators, one
single-finger device a placement, with the guard rings of neighbouring devices overlapping so that
each row shares one ring. The two pairs share one NMOS row of eleven devices and two end dummies,
in the order MRA MRB MPA MPB MRB, a centre dummy, then MRA MPB MPA MRA MRB. Each pair has its
centroid on the centre dummy. The tail row below holds the tracking mirror (MND MNT MND MNT MND) and
the resistor mirror (MNB MNB MNS MNB MNB), each interdigitated about its own centre, with dummies at
both ends and between the two. The output mirror (MLD MLO) and the replica PMOS (MPR MPR MPC MPR) are
two PMOS rows with a dummy at each end, and MNR stands in its own ring beside the pair row. The
half-rail string (RH) and the resistor branch (RB) are two arrays of equal 0.35 x 50 um segments
turned along x under the transistors, each with a dummy row at both ends, sharing one ring edge.
Every dummy has all its terminals on its well's rail, so LVS drops it. The estimated wire load
Cwire_out is gone from the schematic. No device size changed.

The block is 64.2 x 33.8 um (2,164 um2) with 109 fF of wiring in all (`signoff run
signoff/offset_generator.toml`, SIGNOFF PASS with zero DRC errors in both decks and an LVS match).
out carries 13.5 fF of wiring, against the 10 fF estimate: 3.9 fF to load, 3.6 fF to vss, 1.8 fF to
pbias, 1.5 fF to rail_tune and the rest to the other inner nets.

The generator bench (benches/generator.sp) holds rail_tune at 1.5 V from a native follower and out
at 0.5 V, near the inject level at the trim centre, and reads the current into out. In the ladder
bench at tt one microampere into inject lowers delta by 2.5 % at code 0 and 2.6 % at code 15
(`signoff sim signoff/trim_ladder.toml ladder --corner tt --at inject_i=-0.22u,0.08u,0.38u`). So
generator_out allows -0.50 to 0.70 uA, where codes 0 and 15 still reach the ends of the required
delta range, and generator_out_mismatch allows 0.08 +/- 0.19 uA at tt over 10 samples.

| Figure, extracted generator | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| current into out (uA) | 0.087 | -0.226 | 0.084 | 0.004 | -0.50 to 0.70 |
| current into out, 10 samples at tt (uA) | -0.017 to 0.170 | | | | -0.11 to 0.27 |
| current from rail_tune (uA) | 17.3 | 12.0 | 15.0 | 23.8 | |
| trip point less half of rail_tune (mV) | 2.1 | -46.6 | 6.8 | 52.2 | |

The schematic gives the same currents within 0.004 uA (`--schematic`). Over the 10 samples the
current has a sigma of 0.063 uA, so 3 sigma just fills the +/-0.19 uA window. The trim absorbs this
spread at 27 C, and the row guards the code range that the ladder leaves for it.

`make leaf-crossings` ran the bench at the six skews (benches/offset_generator_crossings.toml, one
sample):

| Figure | sf_cold | sf_hot | sf_typical | fs_cold | fs_hot | fs_typical |
|---|---|---|---|---|---|---|
| current into out (uA) | -0.434 | -0.010 | -0.308 | 0.192 | -0.101 | -0.034 |
| trip point less half of rail_tune (mV) | -109.9 | -57.9 | -87.7 | 65.7 | 117.6 | 87.9 |

Every skew meets generator_out. sf at -20 C comes closest, 0.066 uA above the low limit, because the
slow PMOS pulls the trip point furthest below half of rail_tune there.

With the extracted generator in signoff/gmc_bpf.toml the trim bench keeps the kept code at every
corner tried and moves Q by at most 0.03 (`signoff sim signoff/gmc_bpf.toml trim --corner CORNER
--samples 0`, fs_hot from benches/crossings.toml). The schematic figures come from the same bench
run from a scratch copy of the configuration without the generator's layout key (tt from the run
before the drawing).

| Corner | code | Q | gain (dB) | Q change from the 27 C trim | schematic: code, Q, gain, Q change |
|---|---|---|---|---|---|
| tt | 7 | 7.882 | 11.06 | 0.00 | 7, 7.88, 11.06 dB |
| ss_hot | 8 | 8.053 | 11.26 | -0.08 | 8, 8.052, 11.26 dB, -0.10 |
| fs_hot | 6 | 7.415 | 10.32 | -0.47 | 6, 7.392, 10.29 dB, -0.47 |

The core's own configuration, which now also simulates the extracted generator, passes with
core_f0_high of 227.7 MHz at ss_hot (`signoff run signoff/gmc_resonator.toml`).

### Failures on the way

1. The first extraction left both PMOS wells off rail_tune, so LVS found four PMOS bodies on two
   stray wells. The metal1 tie of each row started at the ring's centre line, 0.025 um past the end
   of the metal that the generator draws on the left ring. The tie now starts at the row centre.
2. The first DRC run found metal1 gaps under 0.14 um where the two resistor arrays share a ring
   edge, because each generated ring-end metal stops short of the corner, and where the strap tie
   started just above a dummy's tie. Metal1 now runs along both ring ends over both arrays, and the
   tie starts at the bottom of the arrays.
3. The first bench printed -0.087 uA at tt, because ngspice counts a source's current positive into
   its positive terminal, which is the current that the generator drives into out. The sign was
   turned.
4. `make layout LAYOUTS=trim_ladder` empties build/layout before it draws, so it removed the
   generator's GDS, and the next generator run failed on all ten samples with a missing layout.
   Rebuild every block with `make layout`.

## Margins at the sign-off corners and the skews

The design holds its own margins at the four sign-off corners. The figures below come from
`signoff sim signoff/gmc_bpf.toml tuning trim im3 startup system --corner tt,ss_cold,ss_hot,ff_hot
--samples 0 -j 3`, one sample, extracted core and drawn leaves, with the trim at the code nearest
Q = 8.

| Figure | tt | ss_cold | ss_hot | ff_hot | Target |
|---|---|---|---|---|---|
| f0 at vtune 1.8 V (MHz) | 284.5 | 252.0 | 230.3 | 302.8 | at least 230 |
| kept code | 7 | 8 | 8 | 6 | |
| Q after trim | 7.88 | 8.39 | 8.05 | 7.71 | 7.0 to 9.0 |
| gain at f0, trim bench (dB) | 11.06 | 11.74 | 11.26 | 10.75 | at least 10.5 |
| gain at f0, system bench (dB) | 10.90 | 11.53 | 11.07 | 10.55 | at least 10.3 |
| IM3 (dBc) | -41.27 | -35.7 | -43.8 | -39.0 | -41 at tt |
| rail peak in start-up (V) | 1.817 | 1.819 | 1.816 | 1.831 | at most 1.90 |

Note that f0 at ss_hot lies only 0.26 MHz above its target, so C2 cannot grow, and that IM3 at tt
lies 0.27 dB inside its target.

### Gain at fs

At the skews the gain misses its target at fs_hot (10.29 dB in the trim bench, 10.08 dB in the
system bench) and at fs_cold (10.40 dB in the trim bench), see Crossings of the ranges. Q falls by
0.47 after the trim at both ends of the temperature range at fs with 3.0 V, and the trim keeps
code 6 at Q 7.86, because the next code gives 8.21. Three levers were weighed: the trim target, C2
and the gm1 ratio. Each attempt below ran the trim bench at the four sign-off corners and the six
skews (`signoff sim benches/crossings.toml trim --corner
tt,ss_cold,ss_hot,ff_hot,fs_hot,fs_cold,sf_cold,sf_hot,sf_typical,fs_typical --samples 0 -j 3`),
and the im3 and system benches where the kept code moved.

| Figure | Q = 8 | attempt 1, Q = 8.2 | attempt 2, Q = 8.07 |
|---|---|---|---|
| kept code, tt / ff_hot / fs_hot / fs_typical | 7 / 6 / 6 / 5 | 8 / 7 / 7 / 6 | 7 / 7 / 7 / 5 |
| gain at fs_hot, trim bench (dB) | 10.29 | 10.59 | 10.59 |
| gain at fs_hot, system bench (dB) | 10.08 | 10.36 | 10.36 |
| Q and gain at fs_cold, trim bench | 7.38, 10.40 dB | 7.74, 10.82 dB | 7.74, 10.82 dB |
| Q and gain at ff_hot, trim bench | 7.71, 10.75 dB | 7.99, 11.06 dB | 7.99, 11.06 dB |
| Q at ss_cold, highest of all corners | 8.39 | 8.39 | 8.39 |
| gain at tt, trim and system bench (dB) | 11.06, 10.90 | 11.51, 11.33 | 11.06, 10.90 |
| IM3 at tt (dBc) | -41.27 | **-40.05** | -41.27 |
| IM3 at fs_typical (dBc) | -40.00 | -39.00 | -40.00 (code unchanged) |
| IM3 at ff_hot (dBc) | -39.01 | | -38.17 |

Attempt 1 trimmed to the code nearest Q = 8.2. It met the gain targets at fs, but tt moved to
code 8 (Q 8.29), and IM3 at tt rose by 1.22 dB for 0.44 dB of gain, to 0.05 dB inside the
specification's -40 dBc. It was not kept. The measured slope of 2.8 dB of IM3 for each dB of gain
also rules out the gm1 ratio: the 0.21 dB that fs_hot lacks would cost 0.4 to 0.6 dB of IM3 at
tt, past the -41 dBc target, and the larger gm1 element adds node 1 capacitance that f0 at ss_hot
has no room for. C2 was not tried, because f0 at ss_hot leaves no room for a larger C2, and a
smaller one lowers the gain by the square root of C2.

Attempt 2 trimmed to the code nearest Q = 8.07, which lies between the midpoints of the two codes
around 8 at fs and ff (8.03 and 8.05) and those at tt and fs_typical (8.09 in both). It met every
margin at the four sign-off corners and the skews that were run, but only because the nominal dies
of each corner place their code midpoints on the right sides of 8.07. A shift of Q by 0.02 at the
trim condition at tt moves tt to code 8 and its IM3 to the figure of attempt 1, and an fs die whose
codes fall 0.04 higher keeps the lower code and the gain of 10.29 dB. The mismatch of one die
moves its code midpoints by far more than that (kept codes 6 to 11 over ten samples at tt), so over
a population the target buys no gain at fs_hot and costs IM3 at tt on the dies that move up. It
was not kept, and the trim stays at the code nearest Q = 8.

The steered offset generator (Process skews, above) was the first attempt on this margin and
brought the gain at fs_hot from 9.50 to 10.29 dB. With the two trim targets, three recorded
attempts leave the gain at fs_hot at 10.29 dB in the trim bench and 10.08 dB in the system bench,
and at fs_cold 10.40 dB in the trim bench, against the design's targets of 10.5 and 10.3 dB. The
specification's 10 dB holds, fs_hot is a sign-off corner with a row for each gain, and the missed
target stands in signoff/pending. The lever that is left is the PMOS of INV4 and INV5, whose
threshold sets the output conductance that rises at fs when hot, and it is an architecture change.

### Phase margin at the cold crossings with low passives

The crossing run gave 0 deg at ss_cold_low_passives and fs_cold. At both, the condition with vccd
at 0 and vtune at 1.17 V failed the plain operating point, and the bench's 2 us fallback transient
ended with rail_tune 357 and 363 mV below vtune, which the bench counts as no margin. The loops
were sound: a copy of the deck with a 200 us fallback gave 58.1 and 70.3 deg. The stability bench
now shunts every node by 10 Gohm, so the operating point converges there (Miller fault at ss_cold
with vccd at 0, under Planted circuit faults), and gives 58.1 and 70.2 deg at ss_cold_low_passives
(`signoff sim benches/crossings.toml stability --corner ss_cold_low_passives`) and 62.3 and 73.4 deg at
fs_cold (`signoff sim benches/crossings.toml stability --corner fs_cold`).
