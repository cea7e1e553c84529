# gmc_bpf datasheet

gmc_bpf is a second-order Gm-C bandpass filter, tunable around 200 MHz, for IF channel selection
in a SKY130 receiver. Its resonator is a gyrator-C of 21 copies of one Nauta inverter
transconductor and a scaled copy, with two cap_mim_m3_1 capacitors a side. You set f0 with the
vtune pin, whose voltage a regulator copies onto the inverters' supply rail, and Q with a 4-bit
trim code that a second regulator turns into a small offset of the auxiliary rail of the
negative-resistance inverters. The trim code is held by qtrim, a small block of sky130_fd_sc_hd
logic on vccd. Outputs drive the next section's input directly, so two sections make the
fourth-order filter.

The resonator core, the input coupler and the divider are drawn in Magic. Every transistor figure
in this datasheet is simulated with their extracted netlists (capacitance only) and the other
blocks as schematics, and a few
come from the Python model of the filter, as each table says. None comes from silicon.

## Pins

| Pin | Direction | Range | Use |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | regulators, bias, soft start |
| vss | ground | 0 V | |
| vtune | input | 1.2 to 1.8 V | tuning voltage, copied onto rail_tune, at least 100 kohm to vss |
| inp, inn | input | AC-coupled | differential input from the previous stage |
| outp, outn | output | about rail_tune / 2 | node 1 of the resonator, drives the next section's input coupler |
| rail_tune, rail_aux | output | | inverter rails, for the next section and for test |
| sel15 to sel0 | input | vccd levels | one-hot tap select from qtrim |

| qtrim pin | Direction | Use |
|---|---|---|
| clk | input | the code is taken on a rising edge while load is high, up to 50 MHz |
| rst_n | input | asynchronous, active low, from the chip's power-on reset; sets code 8 |
| load | input | enables the register |
| code[3:0] | input | trim code, 0 to 15 |
| sel[15:0] | output | exactly one bit high for every register state, through sky130_fd_sc_hd__buf_2 drivers |

qtrim runs on vccd (1.62 to 1.98 V). Connect rst_n to the power-on reset, so that the ladder sees
code 8 from the first moment vccd is up. With vccd absent no tap switch is on, and a high-value
resistor holds the tap output at tap 8.

## Tuning law

f0 follows the inverters' transconductance, which rises with rail_tune above the sum of the two
threshold voltages, so f0 rises monotonically with vtune. The regulator holds rail_tune within
2 mV of vtune. To first order

    f0 = (1 / 2 pi) sqrt(g_a g_b / (C1 C2))

where g_a and g_b are the transconductances of OTA_a and OTA_b (8 units each) and C1 and C2 the
total capacitance of node 1 and node 2 a side. The Python model (model/gmc_bpf_model.py) solves
the nodal equations of the core with each transconductor's measured gm, excess phase and output
conductance, and gives the lines of the figure.

![Tuning law](figures/tuning_law.png)

| Corner | f0 at 1.2 V | f0 at 1.5 V, transistors / model | f0 at 1.8 V | slope | vtune for 200 MHz at code 8 |
|---|---|---|---|---|---|
| tt (3.3 V, 27 C) | 88.5 MHz | 189.5 / 187.4 MHz | 288.3 MHz | 333 MHz/V | 1.532 V |
| ss_cold (3.0 V, -20 C) | 24.5 MHz | 136.4 / 135.4 MHz | 255.5 MHz | 385 MHz/V | 1.657 V |
| ss_hot (3.0 V, 85 C) | 79.4 MHz | 160.4 / 158.9 MHz | 233.4 MHz | 257 MHz/V | 1.661 V |
| ff_hot (3.6 V, 85 C) | 143.9 MHz | 225.0 / 222.0 MHz | 307.9 MHz | 273 MHz/V | 1.407 V |

The points and the table come from AC runs of the whole circuit with the extracted core (law
bench of benches/curves.toml, `make curves`), the f0 at 1.5 V from the model bench of the sign-off
run. The model's f0 lies 0.07 to 1.8 % below the extracted core at every corner and tuning point
(model bench of the sign-off run, worst 1.35 to 1.78 % a corner), mainly because the schematic
transistors carry diffusion resistance that the extraction leaves out. The model's lines are
bilinear between block runs every 0.15 V of rail_tune, which shows as the bend at ss_cold below
1.35 V.

## Q trim procedure

Q depends on the balance of output conductance and negative conductance at the two resonator
nodes, which process, temperature and mismatch move. The auxiliary rail sets that balance, with
rail_aux = rail_tune (1 + delta). The trim code selects a ladder tap, and a current from a replica
inverter on rail_tune adds about 30 % of delta, so delta follows the inverter overdrive over
temperature. The steps are about 0.19 % of delta from code 4 to code 11 and grow to 0.39 % at
code 0 and 0.42 % at code 15.
Q rises with the code, by about 0.4 a code near the centre.

Trim once per die at 27 C and 3.3 V:

1. Release rst_n, which selects code 8, and load code 0.
2. Tune f0 to 200 MHz with vtune.
3. Measure Q from the -3 dB bandwidth, then load the next code up and retune f0. Repeat until Q
   passes 8.
4. Keep the code whose Q is nearest 8, and retune f0 to 200 MHz.

Step up from code 0 and stop once Q passes 8. Codes well above the kept one can make the net node
conductance negative, so that the core oscillates. Hold the code over supply and temperature, and
retune only vtune.

![Q against trim code](figures/trim_codes.png)

At the trim condition with vtune held at 1.532 V, Q runs from 5.34 at code 0 to 16.4 at code 15,
and codes 4 to 10 keep it inside 6.5 to 9.5 (codes bench, tt, extracted core). f0 falls by 4.0 MHz
over the 16 codes, which is why you retune after each load. No code made the typical core
oscillate, but the onset moves with process and mismatch.

| Run | Kept codes | Source |
|---|---|---|
| four corners, 10 mismatch samples each | 4 to 10 | trim bench, sign-off run, extracted core |
| tt, 100 mismatch samples | 5 to 11, 3 sigma of the required delta inside codes 5 to 10 | trim bench, `make mismatch`, extracted core |
| tt, 250 model samples | 2 to 14, wider than the transistors because the model moves all 21 units with one mismatch draw | model, `make model-records` |

## Characteristics

Conditions: f0 tuned to 200 MHz, trimmed at 27 C and 3.3 V, outputs loaded by the next section's
input coupler and gm1, input driven from 50 ohm a side. Ranges are over the four sign-off corners
(tt, ss_cold, ss_hot, ff_hot) unless a corner is named. "Sign-off run" is the run of
signoff/gmc_bpf.toml reported in the gmc_bpf overview (Results), on the extracted core.

| Parameter | Value | Source |
|---|---|---|
| f0 at vtune 1.2 V and 1.8 V, code 8 | 24.5 to 143.8 MHz and 233.3 to 307.7 MHz | tuning bench, sign-off run |
| Q after trim | 7.24 to 8.00 | trim bench, sign-off run |
| Q after trim, 10 mismatch samples at every corner | 7.15 to 8.16 | trim bench, sign-off run |
| Q after trim, model Monte Carlo at tt | 7.73 to 8.29, yield 100 % inside 6.5 to 9.5 | model, `make model-records` |
| change of Q from 27 C to -20 C and to 85 C, vtune retuned | -0.34 and -0.28 at tt, -0.41 and -0.17 at ss, -0.12 and -0.68 at ff | trim bench, `make drift` |
| gain at f0, pads to outputs | 10.36 to 11.35 dB | trim bench, sign-off run |
| gain in the whole circuit, trim loaded through qtrim | 10.16 to 11.17 dB | system bench, sign-off run |
| input noise at f0 | 21.9 to 26.7 nV/rtHz (24.0 at tt) | noise bench, .noise, sign-off run |
| input noise at f0, model | 23.99 (noise bench 24.03) nV/rtHz at tt | model bench, sign-off run |
| regulator share of output noise | 0.0006 % worst over 10 mismatch samples at tt | noise bench, .noise, sign-off run |
| IM3, two 20 mV differential-peak tones at 200 and 202 MHz | -41.1 dBc at tt, -37.1 to -43.7 dBc over the corners | im3 bench, sign-off run |
| IM3, same tones, model | -42.9 (im3 bench -41.1) dBc at tt | model bench, sign-off run |
| phase margin of the tuning and auxiliary loops | at least 60.0 and 66.2 degrees | stability bench, sign-off run |
| rail impedance at 2 MHz, worst over vtune and codes | 4.6 to 16.8 ohm (rail_tune), 7.7 to 23.0 ohm (rail_aux) | stability bench, sign-off run |
| start-up settle time, both rails within 1 % | 7.8 to 15.4 us | startup bench, sign-off run |
| highest rail voltage during start-up | 1.818 V | startup bench, sign-off run |
| power at tt | 8.64 mW | power bench, transient, sign-off run |
| area of the drawn core | 17,778 um2 | Magic layout, signoff/gmc_resonator.toml |
| area of the input coupler and of one divider | 7,801 um2 and 13,384 um2 | Magic layouts, signoff/input_coupler.toml and signoff/divider.toml |
| qtrim | 28 cells, 423 um2 of cells on a 60 x 60 um block | flow bench, sign-off run |
| qtrim setup and hold slack, 20 ns clock, 5 % derate | setup 10.18 ns and hold 0.21 ns at the slow corner, setup 12.90 ns and hold 0.46 ns at the fast corner, no routing DRC or antenna violation | flow bench, sign-off run |

The drift figures come from `make drift` on the same circuit before the last reordering of OTA_a
and OTA_b in the layout (0.04 % of the extracted wiring). The stability bench covers vtune 1.17
and 1.815 V, just past both ends of the pin, with codes 0 and 15 and with vccd at 0 (no tap switch
on). The startup bench ramps vdd in 1, 10 and 100 us with vtune 1.815 V and code 15, and once in
10 us with vccd held at 0.

At ff_hot the gain at f0 is within 0.36 dB of its lower limit and the whole-circuit gain within
0.16 dB, because the drawn wiring loads node 1. Gain, not Q, binds first at every corner: it
reaches 10 dB at Q of 6.7 to 7.0. IM3 at ss_cold (-37.1 dBc) misses -40 dBc; the specification
binds IM3 at tt only.

## Curves

![Response at tt](figures/response_tt.png)

The response at tt runs from the pads to the outputs at vtune 1.2 V and 1.8 V with code 8 and at
the trimmed 200 MHz point (tuning and trim benches at tt, extracted core, `make plots`).

![Noise spectrum](figures/noise_spectrum.png)

The output noise follows the filter's response and peaks at 86.8 nV/rtHz at f0 after trim at tt.
Referred to the pads it falls slowly across the band, from 27.9 nV/rtHz at 150 MHz through 24.0 at
200 MHz to 22.0 at 250 MHz. The core's transconductors give 99.9 % of the output noise at every
point. The figure comes from .noise with per-device contributions on the whole circuit with the
extracted core (spectrum bench, `make curves`).

![IM3 against tone level](figures/im3_tones.png)

IM3 rises by 1.93 dB per dB of tone level, from -64.9 dBc at 5 mV to -30.0 dBc at 40 mV
differential peak per tone, and is -41.1 dBc at the 20 mV of the specification (tones bench, tt,
extracted core, `make curves`). Keep each tone at 20 mV or below where you need -40 dBc. The line
is the model's third-order solution, which rises by exactly 2 dB per dB; its choice of fit range
was made against the im3 bench, so it is a fit at 20 mV rather than a prediction.

## Layout

![Layout of gmc_resonator](figures/gmc_resonator_layout.png)

The core is four rows of units, OTA_a and OTA_b placed in pairs with dummies at the row ends, C1
and C2 beside them, and one vss. It passes Magic's and KLayout's DRC and matches its schematic in
Netgen (signoff/gmc_resonator.toml). Drawn wiring adds about 237 fF effective to node 1 a side,
which the MIM sizes allow for.

![Layout of input_coupler](figures/input_coupler_layout.png)
![Layout of divider](figures/divider_layout.png)

The input coupler holds its two MIM banks (four 25 x 25 um units a side, bottom plates on the
pads) and its two bias resistors as mirror images about one axis, with the bias replica on the
axis. Each pad carries 49.9 fF of bottom plate to vss, which loads node 1 of the section that
drives it, and each gate output 6.3 fF of wiring. The divider is one row of six equal resistors
with a shorted dummy at each end, beside its three MIM steps. Each leaf passes Magic's and
KLayout's DRC and matches its schematic in Netgen in its own configuration.

![Layout of qtrim](figures/qtrim_layout.png)

qtrim is routed by the kit's stock OpenROAD flow (flow/qtrim, `make flow`) with the slow
(ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty corners and a 5 % derate on cell and net delays.

The layouts are drawn by `make layout-plot` and `make flow-plot` from the GDS of the last build.
