# gmc_bpf

gmc_bpf is a 200 MHz second-order Gm-C bandpass filter for IF channel selection in a SKY130
receiver. Its resonator is a gyrator-C of Nauta inverter transconductors. You tune f0 with the
vtune pin, whose voltage a regulator copies onto the inverter rail, and Q is set by a second
regulator that holds an auxiliary rail a trimmed ratio of the tuning rail. The core is fully
differential and symmetric, the follower gates are RC-filtered and both rails are decoupled with
MIM capacitors, so regulator noise reaches the core as common mode, where the common-mode
inverters reject it. A 4-bit trim register (qtrim, on the 1.8 V logic supply) selects the ratio.

```
 vtune ─► divider 2/3 ─► soft start ─► op-amp A ─► RC ─► native follower ─┬─► rail_tune
                                          ▲ (−)                           │   (MIM decap, bleed)
                                          └──── 2/3 tap ─ rail divider ◄──┤
                                                          1/3 tap         │
                                                            ▼             │
                                           op-amp B ─► RC ─► native follower ─► rail_aux
                                              ▲ (−)                             │
                                              └── tap ◄── trim ladder ◄─────────┘
                                                            ▲ sel[15:0] (sky130_fd_sc_hd buffers)
                  clk, rst_n, load, code[3:0] ──────────── qtrim (vccd)

 inp/inn ─► input coupler ─► gm1 (4 units) ─► node 1 (C1) ─► OTA_a (8 units) ─► node 2 (C2)
                                              │  ▲   ▲                             │
                               outp/outn ◄────┘  │   └─ gm2 (1 unit, damping)      │
                                                 └────── OTA_b (8 units) ◄─────────┘
```

## Results

Every figure below comes from the schematic (no block is drawn yet) in one run of
`signoff run signoff/gmc_bpf.toml` on commit 61a8c40, on 2026-12-23, which ended SIGNOFF OPEN.
Q and gain are taken after trim at 27 C and 3.3 V, with vtune alone retuned to f0 = 200 MHz at the
corner. Mismatch figures are the worst of 10 fixed-seed samples at tt. The trim bench repeats
the trim point after the corner step, and in every sample the output offset (up to 3.7 mV) and Q
came back unchanged, so both steps saw one mismatch draw.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| f0 at vtune 1.2 V (MHz) | at most 180 | 105.3 | 36.3 | 92.9 | 156.7 | tuning |
| f0 at vtune 1.8 V (MHz) | at least 220 | 309.1 | 279.3 | 246.6 | 324.9 | tuning |
| Q after trim | 6.5 to 9.5 | 7.90 | 7.07 | 8.65 | 7.71 | trim |
| Q after trim, mismatch | 6.5 to 9.5 | 7.86 to 8.11 | | | | trim |
| gain at f0 (dB) | 10 to 14 | 11.45 | 10.82 | 12.42 | 10.93 | trim |
| input noise at f0 (nV/rtHz) | at most 30 | 25.4 | 22.1 | 27.0 | 29.3 | noise |
| regulator share of output noise, mismatch (%) | at most 10 | 0.002 | | | | noise |
| IM3, two 20 mV tones (dBc) | at most -40 at tt | -40.4 | -41.6 | -40.5 | -38.3 (stretch row missed) | im3 |
| phase margin, tuning loop (deg) | at least 45 | 82.7 | 83.1 | 83.0 | 77.9 | stability |
| phase margin, auxiliary loop (deg) | at least 45 | 91.7 | 83.2 | 95.5 | 92.5 | stability |
| start-up settle time (us) | at most 20 | 10.4 | 15.4 | 13.5 | 7.9 | startup |
| rail peak in start-up (V) | at most 1.95 | 1.799 | 1.799 | 1.799 | 1.798 | startup |
| power from 3.3 V (mW) | at most 10 at tt | 7.94 | | | | power |
| gain of the whole circuit in time (dB) | 10 to 14 | 11.30 | 10.63 | 12.21 | 10.74 | system |

Rows that the specification binds to the extracted core are met on the schematic only, because
the core is not laid out yet. The model, the logic bench and reset test, the logic flow and the
four planted faults are not built yet. Each such item, and every row not met, is in
signoff/pending, which CI prints.

A drift run (`make drift`, schematic, tt) trims at 27 C and 3.3 V to code 7 and Q = 7.90, then
retunes vtune alone. Q is 6.96 with 10.43 dB of gain at -20 C and 8.13 with 11.65 dB at 85 C.
The -0.94 change at -20 C is outside the +/-0.8 drift budget, so the offset generator is to be
replaced by one that tracks the inverter thresholds.

![Response at tt](doc/figures/response_tt.png)

## Use

You need ngspice 45 with its d_cosim plug-in, xschem with the SKY130 PDK under `PDK_ROOT`,
Icarus Verilog, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off tool
`signoff`, which this project needs and does not contain. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

Build every netlist from the xschem sources and the trim logic image from the RTL:

    make

Run the unit tests of the measurement code and then the whole sign-off, at all four corners:

    make check

`.ci/run` installs what the build uses and runs the same steps from a clean tree. While you work
on one bench, `signoff sim signoff/gmc_bpf.toml BENCH --corner tt` runs it at one corner, and
`make plots` redraws the datasheet figure. The datasheet (doc/datasheet.md) gives the tuning law,
the trim procedure and the source of each figure.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells with symbols: nauta_ota, input_coupler, opamp, rail_driver, divider, soft_start, trim_ladder, bias |
| spice/ | hand-written levels: gmc_resonator, regulator, gmc_bpf, the next section's input (section_load) and the d_cosim link to qtrim |
| rtl/ | qtrim.sv, the trim register and one-hot decode |
| benches/ | ngspice decks and the shared testbench fixture |
| scripts/ | trim search, command benches, post scripts and measurement code |
| tests/ | unit tests of the measurement code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and figures |

## CPU time

Each bench was run once at tt by `signoff sim ... --corner tt --samples 0` on the schematic, and
timed with `/usr/bin/time` (user plus system seconds of signoff and its ngspice processes).

| Bench | CPU seconds |
|---|---|
| tuning | 8 |
| trim | 44 |
| noise | 46 |
| im3 | 98 |
| stability | 59 |
| startup | 40 |
| power | 45 |
| system | 66 |

The whole sign-off run above took 5.6 minutes on 8 cores, with 39 CPU minutes. No bench has been
timed on an extracted core yet.
