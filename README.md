# gmc_bpf

gmc_bpf is a 200 MHz second-order Gm-C bandpass filter for IF channel selection in a SKY130
receiver. Its resonator is a gyrator-C of Nauta inverter transconductors. You tune f0 with the
vtune pin, whose voltage a regulator copies onto the inverter rail, and Q is set by a second
regulator that holds an auxiliary rail just below the tuning rail, by an offset that a trim ladder
sets and a replica-inverter current makes follow the inverters' overdrive. The core is fully
differential and symmetric, the follower gates are RC-filtered and both rails are decoupled with
MIM capacitors, so regulator noise reaches the core as common mode, where the common-mode
inverters reject it. A 4-bit trim register (qtrim, on the 1.8 V logic supply) selects the ladder tap. The
resonator core (gmc_resonator) is drawn in Magic and every bench simulates its extracted netlist.

```
 vtune ─► divider 2/3 ─► soft start ─► op-amp A ─► RC ─► native follower ─┬─► rail_tune
                                          ▲ (−)                           │   (MIM decap, bleed)
                                          └──── 2/3 tap ─ rail divider ◄──┤
                                                          1/3 tap         │
                                                            ▼             │
                                           op-amp B ─► RC ─► native follower ─► rail_aux
                                              ▲ (−)                             │
                                              └── tap ◄── trim ladder ◄─────────┘
                                                            ▲      ▲ replica current (rail_tune)
                                                            │ sel[15:0] (sky130_fd_sc_hd buffers)
                  clk, rst_n, load, code[3:0] ──────────── qtrim (vccd)

 inp/inn ─► input coupler ─► gm1 (4.45 units) ─► node 1 (C1) ─► OTA_a (8 units) ─► node 2 (C2)
                                              │  ▲   ▲                             │
                               outp/outn ◄────┘  │   └─ gm2 (1 unit, damping)      │
                                                 └────── OTA_b (8 units) ◄─────────┘
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of the work that this README
describes, on 2026-12-23. Its `signoff run signoff/gmc_bpf.toml` ended SIGNOFF OPEN with every
transistor row met and only the model, logic and flow rows open. Every bench in that run simulates the extracted core
(gmc_resonator from its Magic layout, capacitance extracted) with every other block as its
schematic, so each row says "extracted core". You can see it in any run's deck: the netlist of
the cells, for example build/signoff/gmc_bpf/spec/tuning/tt/cells.spice, opens with
`* gmc_resonator, extracted by Magic`. The sign-off tool labels such a mixed run "schematic" in
its table, because the other blocks are not drawn. Q and gain are taken after trim at 27 C and
3.3 V, with vtune alone retuned to f0 = 200 MHz at the corner. Mismatch rows are the worst of 10
fixed-seed samples.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| f0 at vtune 1.2 V (MHz), extracted core | at most 180 | 88.5 | 24.5 | 79.4 | 143.8 | tuning |
| f0 at vtune 1.8 V (MHz), extracted core | at least 220 | 288.2 | 255.3 | 233.3 | 307.7 | tuning |
| Q after trim, extracted core | 6.5 to 9.5 | 7.82 | 7.76 | 8.00 | 7.24 | trim |
| Q after trim, 10 mismatch samples, extracted core | 6.5 to 9.5 | 7.82 to 8.16 | 7.45 to 7.76 | 7.73 to 8.00 | 7.15 to 7.41 | trim |
| gain at f0 (dB), extracted core | 10 to 14 | 11.15 | 11.23 | 11.35 | 10.36 | trim |
| input noise at f0 (nV/rtHz), extracted core | at most 30 | 24.0 | 21.9 | 26.0 | 26.7 | noise |
| regulator share of output noise, 10 samples at tt (%) | at most 10 | 0.0006 | | | | noise |
| IM3, two 20 mV tones (dBc), extracted core | at most -40 at tt | -41.1 | -37.1 | -43.7 | -40.3 | im3 |
| phase margin, tuning loop (deg) | at least 45 | 65.7 | 67.5 | 67.7 | 60.0 | stability |
| phase margin, auxiliary loop (deg) | at least 45 | 73.5 | 66.2 | 79.5 | 73.4 | stability |
| start-up settle time (us) | at most 20 | 10.5 | 15.4 | 13.4 | 7.8 | startup |
| rail peak in start-up (V) | at most 1.95 | 1.814 | 1.814 | 1.814 | 1.818 | startup |
| power from 3.3 V (mW), extracted core | at most 10 at tt | 8.64 | | | | power |
| gain of the whole circuit in time (dB), extracted core | 10 to 14 | 10.98 | 11.03 | 11.17 | 10.16 | system |

IM3 at every corner is a stretch row, missed at ss_cold. Over the 40 trim runs of the mismatch
row the kept codes lie between 4 and 10. The drawn core passes its own sign-off,
`signoff run signoff/gmc_resonator.toml`, which ended SIGNOFF PASS in the same CI run: zero DRC
errors in the KLayout deck and in Magic's full rules, an LVS match (dummies dropped), the planted
C1 via fault caught by LVS, and the core alone on its extracted netlist at:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| core f0 at rail_tune 1.2 V (MHz) | at most 180 | 87.0 | 24.1 | 78.1 | 141.8 | core |
| core f0 at rail_tune 1.8 V (MHz) | at least 220 | 284.6 | 252.7 | 230.2 | 303.4 | core |

The core is 17,778 um2 with 1.46 pF of extracted wiring in all. The model, the logic bench and
reset test, the logic flow and three planted faults are not built yet, and a few design targets
are missed (IM3 of -42 dBc at tt, IM3 at every corner, the 0.5 dB raise of the gain constant, the
noise and rail-impedance budgets). Each is in signoff/pending, which CI prints, and the attempts
are in doc/design_notes.md.

The long runs below were made on the same circuit before the last reordering of OTA_a and OTA_b
in the layout, which changed the extracted wiring by 0.04 %. A drift run (`make drift`, extracted
core) trims at 27 C and 3.3 V and then retunes vtune alone
at -20 and 85 C. The change of Q from its trimmed value is:

| Process and supply | -20 C | 85 C |
|---|---|---|
| tt, 3.3 V | -0.34 | -0.28 |
| ss, 3.0 V | -0.41 | -0.17 |
| ff, 3.6 V | -0.12 | -0.68 |

Every change lies inside the +/-0.8 drift budget. Over the mismatch samples of the sign-off run
the worst is -0.77 at ff_hot. A 100-sample trim run at tt (`make mismatch`, extracted core) kept
codes 5 to 11, with 3 sigma of the required delta between codes 5 and 10. The runs at the
crossings of the ranges (`make crossings`) met every row, and their table is in
doc/design_notes.md.

![Response at tt](doc/figures/response_tt.png)

![Layout of gmc_resonator](doc/figures/gmc_resonator_layout.png)

Both figures are generated: the response by `make plots` (doc/figures/plot_response.py, from
`signoff sim` of the tuning and trim benches at tt on the extracted core) and the layout by
`make layout-plot` (layout/plot_layout.py, from the GDS that the Magic script writes).

## Use

You need ngspice 45 with its d_cosim plug-in, xschem with the SKY130 PDK under `PDK_ROOT`, Magic,
Netgen and KLayout, Icarus Verilog, Python 3 with numpy, scipy, matplotlib and pytest, GNU patch,
and the sign-off tool `signoff`, which this project needs and does not contain. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in signoff/pending.

Build every netlist from the xschem sources, the trim logic image from the RTL and the core's
layout (build/layout/gmc_resonator.gds) from its Magic script:

    make

Run the unit tests of the measurement code and then both sign-off runs, the drawn core
(signoff/gmc_resonator.toml) and the whole filter (signoff/gmc_bpf.toml), at all four corners:

    make check

`.ci/run` installs what the build uses and runs the same steps from a clean tree. While you work
on one bench, `signoff sim signoff/gmc_bpf.toml BENCH --corner tt` runs it at one corner. Longer
runs stay outside CI and are recorded in doc/design_notes.md:

| Target | What it runs |
|---|---|
| `make drift` | the trim bench at tt, ss_cold and ff_hot, each at -20, 27 and 85 C |
| `make crossings` | the tuning, stability, startup and trim benches at the crossings of the ranges (benches/crossings.toml) |
| `make mismatch` | the trim bench with 100 mismatch samples at tt |
| `make plots`, `make layout-plot` | the datasheet's response figure and the layout figure |

The datasheet (doc/datasheet.md) gives the tuning law, the trim procedure and the source of each
figure.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells with symbols: nauta_ota, nauta_ota_scaled, input_coupler, opamp, rail_driver, divider, soft_start, trim_ladder, offset_generator, bias |
| spice/ | hand-written levels: gmc_resonator, regulator, gmc_bpf, the next section's input (section_load) and the d_cosim link to qtrim |
| layout/ | the Magic script of the drawn core and the script of its figure |
| rtl/ | qtrim.sv, the trim register and one-hot decode |
| benches/ | every bench, named after the figures it prints (decks, command benches and post scripts), the shared bench module filter_bench.py, the testbench fixture and the crossing corners |
| tests/ | unit tests of the measurement code, and tests/faults with the planted layout fault |
| signoff/ | both sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and figures |

## CPU time

Each bench was run once at tt on the extracted core by `signoff sim CONFIG BENCH --corner tt
--samples 0`, all nine at once on 8 cores, and timed with `/usr/bin/time` (user plus system seconds
of signoff and its ngspice processes).

| Bench | Configuration | CPU seconds |
|---|---|---|
| core | gmc_resonator | 9 |
| tuning | gmc_bpf | 13 |
| trim | gmc_bpf | 70 |
| noise | gmc_bpf | 75 |
| im3 | gmc_bpf | 135 |
| stability | gmc_bpf | 93 |
| startup | gmc_bpf | 53 |
| power | gmc_bpf | 73 |
| system | gmc_bpf | 93 |

The whole run of signoff/gmc_resonator.toml (DRC, LVS, extraction, the core bench at four corners
and the layout fault) took 13 seconds on 8 cores, with 37 CPU seconds. The whole run of
signoff/gmc_bpf.toml, with 40 trim runs and 10 noise samples on the extracted core, took
11.7 minutes on 8 cores, with 88 CPU minutes. A whole `.ci/run` on a clean clone, with both runs,
the build and the tests, took 12.0 minutes on 8 cores.
