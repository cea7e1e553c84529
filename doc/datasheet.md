# gmc_bpf datasheet

gmc_bpf is a second-order Gm-C bandpass filter that you tune around 200 MHz, for IF channel
selection in a SKY130 receiver. Its resonator is a gyrator-C of 21 copies of one Nauta inverter
transconductor and a scaled copy, with cap_mim_m3_1 capacitors on both nodes. The signal enters
through an AC-coupled input coupler and leaves at node 1 of the resonator, which drives the next
stage directly.

You set f0 with the vtune pin. Op-amp A and a native source follower copy vtune onto rail_tune,
the supply of the resonator inverters, and f0 follows their transconductance, which rises with
that rail. You set Q with a 4-bit trim code. Q depends on the balance between the output
conductance of the units and the negative conductance of the cross-coupled inverters (INV4 and
INV5), which run on their own rail, rail_aux. A second regulator holds rail_aux = rail_tune
(1 + delta), where the code selects a tap of a resistor ladder for delta and a current from the
offset generator, steered by the trip point of a replica inverter on rail_tune, makes part of delta
follow the inverters over temperature and process skew.
Q rises with the code. The code is held by qtrim, a small block of sky130_fd_sc_hd logic on vccd.

The core is fully differential and symmetric, so noise on either rail reaches it as common mode,
where the common-mode inverters reject it. A soft start holds op-amp A's reference at vss while
vdd is low, so the rails rise only once the regulators have headroom.

Every figure in this datasheet is simulated. None comes from silicon. Each names the run that made
it and says whether it comes from the model, the schematic or an extracted layout. The drawn
blocks are simulated from their extracted netlists and every other block as its schematic, except
in the schematic view, where every block is its schematic (see What is drawn).

## Pins

| Pin | Direction | Level or range | Drive or load | Impedance |
|---|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | see Supplies | |
| vss | ground | 0 V | one net for the whole IP | |
| vtune | input | 1.2 to 1.8 V | a DC source of at most 100 ohm | 108 to 144 kohm to vss |
| inp, inn | input | AC-coupled, any DC level | a differential source of 50 ohm a side | 130 to 138 fF differential at 200 MHz |
| outp, outn | output | 0.74 to 0.84 V DC | the next section's input coupler and gm1 | 7.3 to 8.3 kohm differential at f0 |
| rail_tune | output | equal to vtune | the own core and the next section's input | see Rail impedance |
| rail_aux | output | rail_tune (1 + delta), delta -3.7 to -3.2 % at code 0 and +0.1 to +0.7 % at code 15 | the own core and the next section's input | see Rail impedance |
| sel15 to sel0 | input | vccd levels, exactly one high | qtrim's sel outputs through sky130_fd_sc_hd__buf_2 drivers | the gate of one nfet_01v8 (W 3 um, L 0.15 um) and its wiring |

The impedances, the output level and the delta range come from the pin and code-settling benches
of `make guide` (benches/pins.py and benches/code_settling.py, `signoff sim benches/guide.toml
pins --corner tt,ss_cold,ss_hot,ff_hot,fs_hot --samples 0 -j 2 --out build/signoff/guide/pins` and
the same for code_settling) at the five sign-off corners (tt, ss_cold, ss_hot, ff_hot and fs_hot,
which is fs at 85 C and 3.0 V with low R and C), with vtune set for f0 = 200 MHz at code 8, no
mismatch, the drawn blocks extracted and the others schematic.

The vtune pin feeds a resistor divider, so it draws 11.6 to 13.8 uA (see Supplies). Every
testbench drives it through 100 ohm, which drops 1.2 to 1.4 mV. A larger source resistance only
shifts the pin and so f0, which you retune, but any noise on vtune reaches both rails. rail_tune
follows the pin within 0.13 mV at the 200 MHz tuning at every corner.

The inputs are the bottom plates of the coupling capacitors, so the driving stage needs no
particular common mode. Every testbench drives them at 0 V DC from 50 ohm a side. The input
impedance is almost purely capacitive. Its parallel conductance of 6.8 to 8.0 uS is small
against the 164 to 173 uS of the capacitance at 200 MHz, and it can turn slightly negative off
f0, because the gm1 gates see node 1 through their drain-gate capacitance.

outp and outn are node 1 of the resonator, with no buffer. They sit at the trip point of the core
inverters. Every figure of this IP is taken with the next section's input coupler and gm1 as
their load. That load is this section's own input network with its gm1 outputs on fixed MIM
capacitors, so the input impedance above is close to the output load. Any capacitance that you add to node 1 lowers f0 and the gain, and only
f0 can be retuned. A fourth-order mode of two sections on one vtune is planned and not yet built.

rail_tune and rail_aux are brought out for the next section and for test. The regulators were
verified with their own core, the next section's input (which the testbenches supply from these
rails) and their own 0.2 mA bleed. Any other load is not verified.

### Rail impedance

The stability bench prints the highest impedance of each rail at 2 MHz over vtune of 1.17 and
1.815 V, codes 0 and 15 and vccd at 0. In the run of `make guide` (`signoff sim
signoff/gmc_bpf.toml stability --corner tt,ss_cold,ss_hot,ff_hot,fs_hot --samples 0 -j 2 --out
build/signoff/guide/stability`, drawn blocks extracted, regulators schematic):

| Rail | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|
| rail_tune (ohm) | 8.2 | 16.3 | 16.2 | 4.6 | 6.4 |
| rail_aux (ohm) | 11.6 | 16.5 | 23.2 | 7.7 | 10.9 |

The design budget of 15 ohm is missed at ss_cold and ss_hot, and signoff/pending lists it. The
inverters draw a current at the difference of two tones, so this impedance turns it into a rail
ripple that adds to IM3. The im3 bench includes it.

### qtrim

| Pin | Direction | Level | Drive or load | Input capacitance |
|---|---|---|---|---|
| vccd | supply | 1.62 to 1.98 V | | |
| clk | input | vccd levels, up to 50 MHz | | 3.9 fF |
| rst_n | input | vccd levels, active low | the chip's power-on reset | 2.2 fF |
| load | input | vccd levels | | 2.2 fF |
| code[3:0] | input | vccd levels, 0 to 15 | | 2.2 fF each |
| sel[15:0] | output | vccd levels, exactly one high | one sky130_fd_sc_hd__buf_2 select driver each | |

The code is taken on a rising edge of clk while load is high. Holding rst_n low selects code 8
at once. rst_n is released like the other inputs, which must change between 1 and 6 ns after a
rising edge of clk, as the flow bench times them at the slow and fast Liberty corners with a 5 %
derate. The input capacitances are those of the input buffers that the stock OpenROAD flow
places (sky130_fd_sc_hd__clkbuf_8 on clk, sky130_fd_sc_hd__clkdlybuf4s15_1 on every other input)
in the typical Liberty, from `make flow`.

## Supplies

The power bench (benches/power.py) trims the filter as the trim procedure below does, retunes
vtune for 200 MHz at the corner, and averages each source's current over 1 us of a transient.
`make guide` runs it at the five sign-off corners as the supplies bench of benches/guide.toml
(`signoff sim benches/guide.toml supplies --corner tt,ss_cold,ss_hot,ff_hot,fs_hot --samples 0 -j 2
--out build/signoff/guide/supplies`, drawn blocks extracted, the others schematic), so that the
power row is not judged where the specification does not bind it.

| Corner | Kept code | vdd | vccd | vtune |
|---|---|---|---|---|
| tt (3.3 V, 27 C) | 7 | 2.72 mA | 0.13 nA | 12.5 uA |
| ss_cold (3.0 V, -20 C) | 8 | 2.18 mA | 0.09 nA | 12.2 uA |
| ss_hot (3.0 V, 85 C) | 8 | 3.05 mA | 0.09 nA | 11.6 uA |
| ff_hot (3.6 V, 85 C) | 6 | 3.41 mA | 2.54 nA | 13.0 uA |
| fs_hot (3.0 V, 85 C) | 6 | 3.36 mA | 0.89 nA | 13.8 uA |

The vdd current includes the next section's input coupler and gm1, which the testbench supplies
from this section's rails. The vccd current is the leakage of the 16 select buffers alone, with
no clock. qtrim's own cells are not in this testbench. The power row of the results table
(gmc_bpf overview, Results) holds the total power at tt, which the specification binds.

## Power-up and brown-out

Apply vtune with or before vdd. The start-up bench holds vtune at 1.815 V from the first moment,
and a vtune that rises after vdd was not simulated. vdd may ramp in 1 to 100 us. vccd may come up
with vdd or later. While vccd is absent no select switch is on, and a high-value resistor holds
the ladder's output at the tap of code 8. Hold rst_n low until vccd is up, so that qtrim comes out
of reset at code 8.

The soft start holds op-amp A's reference at vss until vdd passes its release threshold and then
releases it through an RC filter of about 3 us. When vdd falls below a falling threshold 0.15 to
0.17 V lower, it holds the reference at vss again. The brownout bench runs the soft start alone on
a slow supply triangle (`signoff sim signoff/gmc_bpf.toml brownout --corner
tt,ss_cold,ss_hot,ff_hot,fs_hot --samples 0 -j 2 --out build/signoff/guide/brownout`, schematic):

| Corner | Release on a rising vdd | Hold on a falling vdd | Hysteresis |
|---|---|---|---|
| tt | 2.476 V | 2.312 V | 0.164 V |
| ss_cold | 2.438 V | 2.286 V | 0.152 V |
| ss_hot | 2.568 V | 2.402 V | 0.166 V |
| ff_hot | 2.570 V | 2.411 V | 0.159 V |
| fs_hot | 2.813 V | 2.649 V | 0.164 V |

A droop of vdd that stays above the falling threshold leaves the soft start released, and the
regulators hold both rails. A droop below the falling threshold drops both rails to vss, and they
restart through the soft start when vdd returns. The trim code stays in qtrim as long as vccd
stays up, so you need not trim again.

The start-up bench ramps vdd with vtune at 1.815 V and code 15, and then droops vdd for 10 us with
1 us edges, once to 2.85 V and once to 2.5 V (`signoff sim signoff/gmc_bpf.toml startup --corner
tt,ss_cold,ss_hot,ff_hot,fs_hot --samples 0 -j 2 --out build/signoff/guide/startup`, drawn blocks
extracted, the others schematic). The droop to 2.85 V stays above the falling threshold at every
corner. The droop to 2.5 V stays above it at tt, ss_cold, ss_hot and ff_hot, where both rails hold
within 0.74 %. At fs_hot it passes the threshold, the soft start holds the reference at vss, and
both rails are back within 1 % 8.5 us after vdd returns. The rows
startup_settle, startup_peak, droop_shift and droop_recovery of the results table give the
settling, the highest rail voltage, the move of the rails through the droop to 2.85 V and their
recovery after the droop to 2.5 V at each corner.

Note that at fs_hot the release lies only 0.19 V below the 3.0 V supply, so on a 100 us ramp the
rails start to rise only near its end. There the rails settle 13.8 us after the ramp passes 90 %,
and at ss_hot, the slowest corner, 14.1 us.

## Tuning law

To first order f0 = g / (2 pi C), where g is the transconductance of one resonator inverter and C
the total capacitance of a node on one side. g rises with rail_tune above the sum of the inverter
thresholds, so f0 rises steadily with vtune, steepest at the cold corner, where the thresholds sit
highest. The rows f0_tune_low and f0_tune_high of the results table give f0 at vtune 1.2 and
1.8 V at every corner, at code 8. The trim code moves f0 by a few MHz, so you retune after every
code load.

![Tuning law](figures/tuning_law.png)

The points come from AC runs of the whole circuit at code 8 (law bench of benches/curves.toml,
`make curves`), and the lines from the Python model (model/gmc_bpf_model.py), which solves the
nodal equations of the core with each transconductor's gm, excess phase and output conductance
taken from block runs at the same corner. The model's lines are bilinear between block runs every
0.15 V of rail_tune, which shows as a bend at ss_cold below 1.35 V. Its agreement with the
extracted core is the model_f0 row of the results table, and the model records hold the
comparison at every tuning point.

## Q trim procedure

Trim once per die at 27 C and 3.3 V, with a small input signal, so that you measure the
small-signal response.

1. Hold rst_n low, which selects code 8, then release it and load code 0.
2. Wait 10 us after the load (see Code-load settling).
3. Tune f0 to 200 MHz with vtune.
4. Measure Q as f0 over the -3 dB bandwidth.
5. While Q is below 8, load the next code up, wait 10 us, retune f0 and measure Q again.
6. Keep the code whose Q is nearer 8, of the last two. Load it if it is not loaded, wait 10 us and
   retune f0 to 200 MHz.

Step up from code 0 and stop as soon as Q passes 8. Codes above the kept one can make the net node
conductance negative, so that the core oscillates. Approached from code 0, each code adds a
little negative conductance, so Q rises and the bandwidth narrows before any onset, and you stop
short of it. After the trim, hold the code and retune only vtune over supply and temperature.

Two cases end the search without a code whose Q is near 8.

- Q stays below 8 up to code 15. Keep code 15 if its Q is at least 6.5, which is the lower limit
  of the specification. Otherwise the die lies outside the trim range and fails.
- The core oscillates before Q reaches 8, which shows as a tone near f0 at the outputs with the
  input quiet, either already at code 0 or at the next code up. Keep the last code below the onset
  if its Q is at least 6.5. Otherwise every usable code is past the onset, and the die fails.

![Q against trim code](figures/trim_codes.png)

The figure comes from the codes bench (benches/curves.toml, `make curves`) at tt, with vtune held at the value that tunes code 8 to 200 MHz. Q rises slowly
near the centre of the code range, where the ladder's steps are smallest, and faster toward code
15. Without mismatch no code oscillates at any of the five sign-off corners (code-settling bench,
codes 0, 1, 7, 8, 14 and 15), but the onset moves with mismatch. The spread of the kept code over
mismatch is recorded in the design notes (Trim range against mismatch).

### Code-load settling

The code-settling bench (benches/code_settling.py) tunes f0 to 200 MHz at code 8 at the corner,
holds vtune, and steps the code at the select drivers' inputs with 1 ns edges, through the
sky130_fd_sc_hd__buf_2 drivers of benches/code_select.spice. It reports when rail_aux stays within
0.1 % of its value at the new code, and when delta stays within the band that holds Q within 0.05
of its value there (from the slope of Q between the new code and its neighbour). Run by
`make guide` (`signoff sim benches/guide.toml code_settling --corner tt,ss_cold,ss_hot,ff_hot,fs_hot
--samples 0 -j 2 --out build/signoff/guide/code_settling`), no mismatch, drawn blocks extracted and
the others schematic:

| Corner | rail_aux within 0.1 %, one code | rail_aux within 0.1 %, 0 to 15 or back | Q within 0.05, one code | Q within 0.05, 0 to 15 or back |
|---|---|---|---|---|
| tt | 0.014 us | 0.130 us | 0.092 us | 0.478 us |
| ss_cold | 0.015 us | 0.176 us | 0.154 us | 0.793 us |
| ss_hot | 0.018 us | 0.187 us | 0.078 us | 0.575 us |
| ff_hot | 0.009 us | 0.095 us | 0.042 us | 0.295 us |
| fs_hot | 0.015 us | 0.096 us | 0.041 us | 0.275 us |

One code means a step from 7 to 8 or from 8 to 7. Wait 10 us after every code load, which is more
than 12 times the slowest case. Q takes longest after the step to code 15, because Q is highest
there and a small change of delta moves it most.

## What is drawn

| Block | Layout | Simulated as | Size |
|---|---|---|---|
| gmc_resonator | Magic script layout/gmc_resonator.tcl, checked in signoff/gmc_resonator.toml | extracted | 212.1 x 83.8 um |
| input_coupler | layout/input_coupler.tcl, signoff/input_coupler.toml | extracted | 63.7 x 122.4 um |
| divider (two copies) | layout/divider.tcl, signoff/divider.toml | extracted | 97.9 x 136.6 um |
| trim_ladder | layout/trim_ladder.tcl, signoff/trim_ladder.toml | extracted | 205.8 x 70.8 um |
| offset_generator | layout/offset_generator.tcl, signoff/offset_generator.toml | extracted | 64.2 x 33.8 um |
| qtrim | stock OpenROAD flow (flow/qtrim), flow bench | RTL in Icarus (system bench), kit buffers on the selects (other benches) | 60 x 60 um |
| opamp, rail_driver, soft_start, bias | not drawn yet | schematic, with junction areas and estimated wire loads | |
| gmc_bpf top level | not drawn yet | | |

Each drawn block must pass Magic's and KLayout's DRC and match its schematic in Netgen in the
sign-off run of its own configuration, whose verdict heads its table in the results of the gmc_bpf
overview. The sizes are those that each Magic script prints (`make layout`). The extraction
is capacitance only, at nominal wiring capacitance at every corner, and drops the diffusion
resistance that the schematic devices carry, which makes the extracted core about 1 % fast in f0.
Because the top level is not drawn, the wiring between the blocks is not in any figure.

The core's schematic (spice/gmc_resonator.spice) carries the drawn core's wiring as estimated
wire loads taken from its extraction, about 220 fF a side on node 1 and 165 fF on node 2, so a
simulation of the schematic follows the extracted core. The LVS netlist that `make` writes leaves
them out. The specification binds IM3 and noise on the schematic, so signoff/gmc_bpf_schematic.toml
runs the im3 and noise benches with every block as its schematic, and its rows are in the results
table of the gmc_bpf overview. `signoff sim signoff/gmc_bpf.toml BENCH --schematic` runs any other
bench on the same view. On the schematic, f0 lies 0.2 to 0.6 % above the extracted filter at
vtune 1.8 V and 1.1 to 2.7 % above it at 1.2 V (tuning bench at the five sign-off corners, both
views), and the trim at tt reaches 200 MHz with vtune 5 mV lower. The schematics of the drawn
leaves carry no wire loads, which signoff/pending lists.

## Characteristics

The figures that the specification binds are in the results table of the gmc_bpf overview
(Results), each with its limit, the bench that made it and what that bench simulates. It
is generated from the sign-off runs of `make check`. The conditions of those runs are f0 tuned to
200 MHz, the trim made at 27 C and 3.3 V with vtune alone retuned at the corner, the outputs
loaded by the next section's input, and the inputs driven from 50 ohm a side.

| Characteristic | Row of the results table | Bench |
|---|---|---|
| f0 at the ends of the tuning pin | f0_tune_low, f0_tune_high | tuning |
| Q after trim, and over 10 mismatch samples | q_trimmed, q_trimmed_mismatch | trim |
| gain at f0 | gain_f0 | trim |
| gain with the trim loaded through qtrim | function_typical, function_corners | system |
| input-referred noise at f0 | noise_input | noise |
| regulator share of the output noise | noise_regulator_share | noise |
| IM3 of two 20 mV tones at 200 and 202 MHz | im3_typical, im3_corners | im3 |
| IM3 and input noise with every block as its schematic | im3_schematic, noise_input_schematic | im3, noise |
| phase margin of the two regulator loops | pm_tune, pm_aux | stability |
| start-up and supply droops | startup_settle, startup_peak, droop_shift, droop_recovery | startup |
| soft start thresholds | release_threshold, brownout_hysteresis | brownout |
| power at tt | power | power |
| model against the extracted core | model_f0 | model |
| trim logic | logic_bench, logic_reset, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_derate, flow_drc | logic, flow |
| core alone, f0 at rail_tune 1.2 and 1.8 V | core_f0_low, core_f0_high | core |
| input coupler's division into the next gm1 | coupler_k_in | coupler |
| divider tap ratios over mismatch | divider_ratio_hi, divider_ratio_lo | divider |
| trim ladder ratio, span and flatness | ladder_ratio_code8, ladder_span_low, ladder_span_high, ladder_flatness | ladder |

The longer records are elsewhere. The model records hold IM3 against tone level and across the
tuning range, the noise spectrum, Q after trim from -20 to 85 C and a Monte Carlo of Q after trim.
They were made on the same design and netlists as the curves (see Curves).
The design notes hold the change of Q with temperature after the trim (Q drift after the 27 C
trim), the kept codes over 100 mismatch samples (Trim range against mismatch) and the runs at the
crossings of the ranges. signoff/pending lists every design target that is not met, and CI
prints it.

## Curves

![Response at tt](figures/response_tt.png)

The response runs from the pads to the outputs at vtune 1.2 V and 1.8 V with code 8 and at the
trimmed 200 MHz point (tuning and trim benches at tt, `make plots`).

![Noise spectrum](figures/noise_spectrum.png)

The output noise follows the filter's response. Referred to the pads it falls slowly across the
band, and the core's transconductors give almost all of it (spectrum bench, .noise with per-device
contributions, `make curves`).

![IM3 against tone level](figures/im3_tones.png)

IM3 rises by about 2 dB per dB of tone level (tones bench, `make curves`). Keep each tone at or
below the 20 mV differential peak of the specification where you need -40 dBc. The line is the
model's third-order solution. Its fit range was chosen against the im3 bench, so it is a fit at
20 mV rather than a prediction.

Every curve and the model records come from the present design, with the core, the input coupler,
the divider, the trim ladder and the offset generator extracted and the other blocks schematic:
`make curves` (law bench at tt, ss_cold, ss_hot and ff_hot, codes, spectrum and tones benches at
tt), `make plots` and `make model-records`. At tt the tones bench gives -41.3 dBc at 20 mV a tone,
and the codes bench keeps Q within 6.5 to 9.5 from code 3 to code 10.

## Layout

![Layout of gmc_resonator](figures/gmc_resonator_layout.png)

The core is four rows of units, OTA_a and OTA_b placed in pairs with dummies at the row ends, C1
and C2 beside them, and one vss.

![Layout of input_coupler](figures/input_coupler_layout.png)
![Layout of divider](figures/divider_layout.png)
![Layout of trim_ladder](figures/trim_ladder_layout.png)
![Layout of offset_generator](figures/offset_generator_layout.png)

The input coupler holds its two MIM banks and its two bias resistors as mirror images about one
axis, with the bias replica on the axis. The divider is one row of equal resistors with a dummy at
each end, beside its three MIM steps. The trim ladder is two arrays of equal res_high_po segments
in one orientation, each with a dummy at both ends, with the switches under their taps. In the
offset generator both pairs share one common-centroid row, the tail mirrors and the output
mirror are interdigitated with dummies, the replica PMOS sit beside their copy, and the half-rail
string and the resistor branch are two arrays of equal segments under the transistors.

![Layout of qtrim](figures/qtrim_layout.png)

qtrim is routed by the kit's stock OpenROAD flow with the slow (ss_n40C_1v60) and fast
(ff_n40C_1v95) Liberty corners and a 5 % derate on cell and net delays. The layout figures come
from `make layout-plot` and `make flow-plot`.
