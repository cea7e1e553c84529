# gmc_bpf datasheet

gmc_bpf is a second-order Gm-C bandpass filter, tunable around 200 MHz, for IF channel selection
in a SKY130 receiver. It is built from 21 copies of one Nauta inverter transconductor, two
cap_mim_m3_1 capacitors a side, two supply regulators and a 4-bit Q trim. Every figure in this
datasheet is simulated on the schematic. None comes from an extracted layout yet, and none from
silicon.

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
few millivolts of vtune. Near 200 MHz the slope is about 340 MHz/V at tt.

| Corner | f0 at 1.2 V | f0 at 1.8 V | vtune for 200 MHz after trim |
|---|---|---|---|
| tt (3.3 V, 27 C) | 105.3 MHz | 309.1 MHz | 1.478 V |
| ss_cold (3.0 V, -20 C) | 36.3 MHz | 279.3 MHz | 1.600 V |
| ss_hot (3.0 V, 85 C) | 92.9 MHz | 246.6 MHz | 1.61 V |
| ff_hot (3.6 V, 85 C) | 156.7 MHz | 324.9 MHz | 1.36 V |

f0 at both ends comes from the tuning bench with trim code 8. The vtune for 200 MHz comes from
the trim bench, after trim. Both are from the sign-off run named in the README.

## Q trim procedure

Q depends on the balance of output conductance and negative conductance at the two resonator
nodes, which process and mismatch move. The auxiliary rail sets that balance, and the trim code
selects it, with rail_aux = rail_tune (1 + delta) and delta from -3.55 % at code 0 to -0.68 % at
code 15 in steps of about 0.19 %. Q rises with the code.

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
| Q after trim | 7.07 to 8.65, 7.86 to 8.11 over 10 mismatch samples at tt | trim bench |
| Q at -20 C and 85 C, trimmed at 27 C, tt | 6.96 and 8.13 | trim bench, drift run |
| gain at f0, pads to outputs | 10.8 to 12.4 dB | trim bench |
| gain in the whole circuit, trim loaded through qtrim | 10.6 to 12.2 dB | system bench |
| input noise at f0 | 22.1 to 29.3 nV/rtHz (25.4 at tt) | noise bench, .noise |
| regulator share of output noise | 0.002 % worst over 10 mismatch samples at tt | noise bench, .noise |
| IM3, two 20 mV differential-peak tones at 200 and 202 MHz | -40.4 dBc at tt, -38.3 to -41.6 dBc over the corners | im3 bench |
| phase margin of the tuning and auxiliary loops | at least 77.9 degrees | stability bench |
| rail impedance at 2 MHz | 4.3 to 14.2 ohm (rail_tune), 8.6 to 24.0 ohm (rail_aux) | stability bench |
| start-up settle time, both rails within 1 % | 7.9 to 15.4 us | startup bench |
| highest rail voltage during start-up | 1.799 V | startup bench |
| supply current and power at tt | 2.41 mA, 7.94 mW | power bench, transient |

All figures come from the sign-off run named in the README, except the drift figures, which come
from `make drift`. The stability bench covers vtune 1.2 and 1.8 V with codes 0 and 15 and with
vccd at 0 (no tap switch on). The startup bench ramps vdd in 1, 10 and 100 us with vtune 1.8 V and
code 15, and once in 10 us with vccd held at 0.
