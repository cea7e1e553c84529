# gmc_bpf datasheet

gmc_bpf is a second-order Gm-C bandpass filter, tunable around 200 MHz, for IF channel selection
in a SKY130 receiver. It is built from 21 copies of one Nauta inverter transconductor and a
scaled copy in the input transconductor, two cap_mim_m3_1 capacitors a side, two supply
regulators and a 4-bit Q trim. The resonator core is drawn, and every figure in this datasheet is
simulated with the core's extracted netlist (capacitance only) and the other blocks as
schematics. None comes from silicon.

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

qtrim runs on vccd (1.62 to 1.98 V) and drives sel through sky130_fd_sc_hd buffers.

| Pin | Direction | Use |
|---|---|---|
| clk | input | code is taken on a rising edge while load is high, up to 50 MHz |
| rst_n | input | asynchronous, active low, from the chip's power-on reset; sets code 8 |
| load | input | enables the register |
| code[3:0] | input | trim code, 0 to 15 |
| sel[15:0] | output | exactly one bit high for every register state |

## Tuning law

f0 follows the inverter transconductance, which rises with rail_tune above the sum of the two
threshold voltages, so f0 rises monotonically with vtune. The regulator holds rail_tune within a
few millivolts of vtune. Between the ends of the pin the slope averages about 330 MHz/V at tt.

| Corner | f0 at 1.2 V | f0 at 1.8 V | vtune for 200 MHz after trim |
|---|---|---|---|
| tt (3.3 V, 27 C) | 88.5 MHz | 288.2 MHz | 1.532 V |
| ss_cold (3.0 V, -20 C) | 24.5 MHz | 255.3 MHz | 1.658 V |
| ss_hot (3.0 V, 85 C) | 79.4 MHz | 233.3 MHz | 1.662 V |
| ff_hot (3.6 V, 85 C) | 143.8 MHz | 307.7 MHz | 1.407 V |

f0 at both ends comes from the tuning bench with trim code 8. The vtune for 200 MHz comes from
the trim bench, after trim. Both are from the sign-off run named in the README.

## Q trim procedure

Q depends on the balance of output conductance and negative conductance at the two resonator
nodes, which process, temperature and mismatch move. The auxiliary rail sets that balance, with
rail_aux = rail_tune (1 + delta). The trim code selects a ladder tap, and a current from a replica
inverter on rail_tune adds about 30 % of delta, so delta follows the inverter overdrive over
temperature. The steps are 0.19 % of delta from code 4 to code 11 and grow to 0.40 % at each end.
At tt and 27 C code 4 gives -2.49 %, code 7 -1.92 % and code 8 -1.72 % (trim bench). Q rises with
the code, by about 0.4 a code near the centre.

Trim once per die at 27 C and 3.3 V:

1. Release rst_n, which selects code 8, and load code 0.
2. Tune f0 to 200 MHz with vtune.
3. Measure Q from the -3 dB bandwidth, then load the next code up and retune f0. Repeat until Q
   passes 8.
4. Keep the code whose Q is nearest 8, and retune f0 to 200 MHz.

Step up from code 0 and stop once Q passes 8. Codes well above the kept one can make the net node
conductance negative, so the core oscillates. Hold the code over supply and temperature, and
retune only vtune. The trim bench does the same search in small-signal AC by bisection over the
codes, which an oscillation cannot upset.

## Characteristics

Conditions: f0 tuned to 200 MHz, trimmed at 27 C and 3.3 V, outputs loaded by the next section's
input coupler and gm1, input driven from 50 ohm a side. Ranges are over the four sign-off corners
(tt, ss_cold, ss_hot, ff_hot) unless a corner is named.

| Parameter | Value | Source |
|---|---|---|
| Q after trim | 7.24 to 8.00, 7.15 to 8.16 over 10 mismatch samples at every corner | trim bench |
| kept trim code | 4 to 10 over 10 mismatch samples at every corner | trim bench |
| change of Q from 27 C to -20 C and to 85 C, vtune retuned | -0.34 and -0.28 at tt, -0.41 and -0.17 at ss, -0.12 and -0.68 at ff | trim bench, make drift |
| gain at f0, pads to outputs | 10.36 to 11.35 dB | trim bench |
| gain in the whole circuit, trim loaded through qtrim | 10.16 to 11.17 dB | system bench |
| input noise at f0 | 21.9 to 26.7 nV/rtHz (24.0 at tt) | noise bench, .noise |
| regulator share of output noise | 0.0006 % worst over 10 mismatch samples at tt | noise bench, .noise |
| IM3, two 20 mV differential-peak tones at 200 and 202 MHz | -41.1 dBc at tt, -37.1 to -43.7 dBc over the corners | im3 bench |
| phase margin of the tuning and auxiliary loops | at least 60.0 and 66.2 degrees | stability bench |
| rail impedance at 2 MHz, worst over vtune and codes | 4.6 to 16.8 ohm (rail_tune), 7.7 to 23.0 ohm (rail_aux) | stability bench |
| start-up settle time, both rails within 1 % | 7.8 to 15.4 us | startup bench |
| highest rail voltage during start-up | 1.818 V | startup bench |
| power at tt | 8.64 mW | power bench, transient |
| area of the drawn core | 17,778 um2 | Magic layout, signoff/gmc_resonator.toml |

All figures come from the sign-off run named in the README, on the extracted core, except the
drift figures, which come from `make drift` on the same circuit before the last reordering of
OTA_a and OTA_b in the layout (0.04 % of the extracted wiring). The stability bench covers vtune
1.17 and 1.815 V, just past both ends of the pin, with codes 0 and 15 and with vccd at 0 (no tap
switch on). The startup bench ramps vdd in 1, 10 and 100 us with vtune 1.815 V and code 15, and
once in 10 us with vccd held at 0.

At ff_hot the gain at f0 is within 0.36 dB of its lower limit and the whole-circuit gain within
0.16 dB, because the drawn wiring loads node 1. Gain, not Q, binds first at every corner: it
reaches 10 dB at Q of 6.7 to 7.0.
