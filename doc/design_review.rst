Design review
=============

The plan was reviewed before any design work, by reviewers who had no part in it and worked
concrete cases through it by reading and calculation. After the first cut, the changed plan was reviewed twice more
in the same way: once for the first cut's findings and the layout, and once for the new unit
sizing, the tracking offset generator and the trim ladder, by a reviewer who read only the
requirements and the plan. Nothing was simulated in those reviews. Each row gives the failing
case, its severity, the fix or the reason for none, and the bench or run that covers it. The
figures that close each row are in the gmc_bpf overview's table of results.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q drifts out of 6.5 to 9.5 after the 27 C trim, because 21 unit outputs stand against one
       damping unit and the threshold sum moves about 0.1 V over temperature while rail_aux stays
       a fixed ratio of rail_tune.
     - high
     - gm/go of every core inverter kept at 50 or more, delta kept small, and the offset generator
       chosen on the measured drift. The trim bench trims at 27 C and 3.3 V and retunes only vtune
       at the corner, so the drift shows in its Q.
     - trim bench (q_trimmed, q_trimmed_mismatch), drift run (make drift)
   * - Rail ripple at the 2 MHz tone spacing phase-modulates f0 and puts sidebands at 198 and
       204 MHz above -40 dBc when the rail impedance at 2 MHz is 65 to 200 ohm.
     - high
     - Loop crossover near 10 MHz, a wide follower and MIM decoupling, rail impedance at 2 MHz
       printed by the stability bench.
     - im3 bench on the whole analog top, stability bench (z_tune_2mhz_ohm, z_aux_2mhz_ohm)
   * - rail_aux overshoots to about 2.1 V during a supply ramp, because op-amp A is pinned high
       and its Miller node recovers late.
     - high
     - soft_start holds op-amp A's reference at vss until vdd passes about 2.7 V and releases it
       through an RC of about 3 us.
     - startup bench at 1, 10 and 100 us ramps (startup_peak, startup_settle)
   * - PMOS trim switches on taps at 0.8 to 1.2 V do not turn on, so the auxiliary feedback runs
       through leakage.
     - high
     - Taps near 1/3 of rail_aux, below 0.65 V, switched by nfet_01v8 devices gated from vccd.
       Op-amp B compares 1/3 of rail_tune with the tap.
     - trim bench, stability bench at codes 0 and 15
   * - Phase margin falls to 20 to 43 degrees at light load, because the follower pole drops near
       the crossover when the core draws tens of uA.
     - medium
     - A 0.2 mA bleed on each rail as a load floor, decoupling sized for the lightest load.
     - stability bench at vtune 1.17 and 1.815 V, codes 0 and 15, every corner (pm_tune, pm_aux)
   * - Follower headroom was budgeted at 1.2 mA, but rail_tune draws up to 2.5 mA at ss_hot and
       vtune 1.8 V, so the native gate needs more than the op-amp can give.
     - medium
     - Follower and op-amp output stage sized for 2.5 mA, gate at most 2.65 V.
     - tuning bench at ss_hot, stability bench (gate_tune_v)
   * - A one-hot register powers up in an illegal state with no tap or several taps selected, and
       with no tap rail_aux floats.
     - medium
     - qtrim decodes one-hot from a 4-bit register reset to code 8, and a resistor from the tap
       output to tap 8 defines the tap while vccd is absent.
     - startup bench case with vccd at 0, stability bench case with vccd at 0, logic bench
       (logic_reset, the reset test in Icarus)
   * - rail_aux at code 15 and vtune 1.8 V reaches 1.910 V with 10 mV of rail error, above the
       1.90 V steady stress budget.
     - medium
     - delta at most 4.9 % at code 15.
     - startup bench (rail_peak_v)
   * - The gain budget left out the input coupler, whose division against the gm1 input costs up to
       3 dB.
     - medium
     - k_in of 0.94 or more in the gain budget, coupler capacitance at least 12 times the gm1 input.
     - trim bench (gain_f0)
   * - The benches' CPU time over four corners and ten mismatch samples exceeds the CI budget.
     - medium
     - Trim by a bounded search in AC, tones only after the rails settle, bench times recorded.
     - CPU times in the gmc_bpf overview
   * - One estimate put the top of the tuning range at ss_cold rather than ss_hot.
     - none
     - The survey contradicts it. f0 is simulated at every corner.
     - tuning bench at every corner
   * - The rows that bind the extracted core sit in a configuration of kind models, which never
       extracts, so a layout fault such as a missing C1 via would pass unseen.
     - high
     - The drawn core gets a configuration of kind analog with DRC, LVS, the layout fault and the
       core bench, and gmc_bpf lists the core with its layout, so every bench of the whole filter
       simulates the extracted core.
     - lvs, drc and the C1 via fault in the gmc_resonator configuration, and every bench of the
       gmc_bpf configuration on the extracted core
   * - With vccd at 0 no trim switch is on, and a megohm default resistor with the op-amp input
       capacitance puts a pole near 0.5 MHz into a loop that crosses near 10 MHz.
     - high
     - The ladder division is made flat in frequency by MIM capacitors joined at tap 8 and a small
       MIM from rail_aux to the tap output. The 100 kohm default resistor to tap 8 is bypassed by a
       MIM, so with no switch on the tap still follows rail_aux above 1 MHz. The stability bench runs
       a case with vccd at 0 at vtune 1.17 and 1.815 V.
     - stability bench (pm_aux_deg is the worst over codes 0, 15 and vccd at 0)
   * - IM3 of -44 dBc at tt is out of reach by MIM alone within 9 mW. The total is -40.4 dBc
       with a static cubic term near -46 dBc, and f0_high at ss_hot allows only about 12 % more
       node capacitance.
     - high
     - The static, capacitance and rail parts are split by block runs first, then the levers are
       traded (MIM share, INV3 to INV6 sizing, node 2 scaling, INV1 and INV2 length) for
       -42 dBc at tt and -40 dBc at every corner within 9.5 mW.
     - im3 bench at every corner, the block runs in the design notes
   * - A replica-threshold node at the foot of the shared rail divider sets rail_tune to
       vtune - V_R/2, so f0 at vtune 1.8 V falls to 42 to 150 MHz.
     - high
     - Loop A's divider stays on vss. The offset generator keeps the taps below 0.65 V and inside
       op-amp B's input range.
     - tuning bench (f0_tune_high), trim bench at every corner, drift run
   * - Sixteen equal codes cannot hold 4 sigma of mismatch, since the spread is about 2.2 codes a
       sigma without op-amp B and ten samples cannot show 4 sigma.
     - high
     - Op-amp offset at most 0.7 mV sigma, steps that grow toward both ends, the required delta
       printed between codes, and a 100-sample run at tt outside CI.
     - trim bench (q_trimmed_mismatch at every corner), make mismatch
   * - No gain lever makes gain and Q reach their limits together. K spans -6.81 to -6.17 dB
       over the corners, and a fifth full gm1 unit takes ss_hot over 14 dB.
     - medium
     - K raised by about 0.5 dB, and the limit that binds first recorded at each corner.
     - trim bench (gain_f0) at every corner
   * - A copy of the unit at each end of the array is live, so LVS counts 276 devices against 252
       and the dummies draw current.
     - medium
     - A dummy cell of its own, each PMOS tied wholly to its well's rail and each NMOS wholly to
       vss, so LVS drops it.
     - lvs in the gmc_resonator configuration
   * - Scaling the whole unit keeps its own g/C, so a 30 to 40 % MIM share drops f0 in proportion,
       and f0_high at ss_hot falls from 246.6 to about 178 MHz at 35 %.
     - high
     - The MIM share is capped near 18 % at L = 1 um. A larger share needs a shorter L, traded in
       one budget against the static cubic term and gm/go.
     - core bench (core_f0_high) on the extracted core, tuning bench at ss_hot
   * - Raising K by 0.5 dB raises the node swing and costs 1 dB of IM3, so the projection at tt
       is -39.8 to -40.0 dBc against the -42 dBc target.
     - high
     - IM3 is budgeted with 2 dB per dB of K, and each lever gets an explicit share of the f0
       margin. A missed target is recorded with three attempts.
     - im3 bench at every corner after the gain change
   * - Outer ladder steps of 0.30 to 0.65 % move Q by 0.74 to 1.61 a code, and a 4.2 % ladder
       cannot hold 2.87 % of process spread plus 3 sigma of mismatch.
     - high
     - The offset generator follows process as well as temperature, so the ladder covers mainly
       mismatch. Steps are 0.19 % from code 4 to code 11 and grow to about 0.40 % at each end, so
       no step moves Q by much more than 0.8. The drawn ladder makes every step a whole number of
       equal segments (8, 7, 6, 5, then 4 for seven steps, then 5 to 8).
     - trim bench (required_delta_pct, kept code over 10 mismatch samples at every corner), make
       mismatch
   * - An offset made wholly by a replica current over-corrects when hot, because the replica's
       overdrive moves by -24 % and +30 % from 27 C while the needed offset moves by -18 % and
       +4 %, which costs about 1.3 of Q at 85 C.
     - high
     - About 30 % of delta comes from the replica current and the rest from the ladder ratio. The
       share was set on drift runs at tt, ss_cold and ff_hot over -20, 27 and 85 C.
     - make drift (q_drift)
   * - The replica's trip-point current is g (V - Vtn - abs(Vtp)) / 8, a quarter of the value used
       for sizing.
     - low
     - The replica and its mirror were sized from DC runs of the generator at every corner.
     - trim bench (required_delta_pct, code_delta_pct)
   * - A tripled input coupler gives only +0.32 dB of K. Judged at Q = 8, the gain candidates hide
       9.77 dB at Q 6.5 at ff_hot and 14 dB at Q 9.27 at ss_hot.
     - medium
     - The coupler-only lever is dropped. A fifth gm1 element scaled to 0.45 of the unit is added
       and judged at the Q that each corner has after trim. The coupler was later grown to 50 um
       for gain at ff_hot on the extracted core.
     - trim bench (gain_f0 with q) at every corner
   * - Input noise at ff_hot is 29.3 nV/rtHz against the 27 nV/rtHz design target, and only a
       larger gm1 closes it.
     - medium
     - The gain lever and the noise target are one decision. The fifth gm1 element brings ff_hot
       to 26.7 nV/rtHz on the extracted core.
     - noise bench at every corner
   * - Op-amp B's inputs sit at 0.397 V at vtune 1.2 V with 10 mV of rail error, and op-amp A's at
       1.20 V at vtune 1.8 V, both at the edge of the stated input range.
     - low
     - The stability bench runs at vtune 1.17 and 1.815 V, so the inputs reach 0.39 and 1.21 V, and
       the startup bench runs at vtune 1.815 V. At ss_cold the loop gain there is at least 64 dB.
     - stability bench (its log gives the low-frequency loop gain), startup bench


Review of the signed-off design
-------------------------------

With both configurations signed off, the landed design was run at corners outside the sign-off
set, and its circuits, benches and documents were read by reviewers with no part in them. The
rows below are what they found.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Process skew was not run. At fs, 85 C, 3.0 V with low R and C the gain after trim was
       9.50 dB and Q fell by 1.19 from its 27 C trim, and at fs, 27 C, 3.3 V IM3 was -39.2 dBc.
       The trim and the offset generator had been shaped where both device types move together,
       while the unit's trip point moves with their ratio.
     - high
     - The crossing runs hold six skew corners. The offset generator is steered by the replica's
       trip point (see the section below) and the ladder is recentred. At fs, 85 C the sign-off run
       now gives 10.32 dB with Q 7.42 in the trim bench and 10.11 dB in the system bench, so that
       skew is a sign-off corner with rows of its own for both gains. The design's own margin of
       10.5 dB is missed there and stands in the pending list with three attempts.
     - make crossings; the fs_hot corner of the whole filter's sign-off, rows gain_f0_fs_hot and
       function_fs_hot
   * - f0 at vtune 1.8 V at ss_hot (233.3 MHz against 220) rested on parts that no run saw: the
       next section's coupler puts its MIM bottom plate on node 1 (40 to 50 fF a side, about
       1.7 % of f0), the extraction takes the wiring at nominal capacitance at every corner, and
       it drops the diffusion resistance that the schematic devices carry (about 1 % of f0).
     - medium
     - The coupler is drawn, and its extracted netlist loads node 1 in the filter and in the next
       section's load. C2 went from 7.2 to 7.05 um a side, and the design holds f0 at 1.8 V to
       230 MHz at ss_hot so that the wiring corner and the diffusion resistance stay inside the
       margin. The tuning bench gives 230.3 MHz at ss_hot.
     - tuning bench at ss_hot (f0_tune_high), core bench
   * - The core bench held rail_aux at the code 8 ratio measured at tt at all four corners and
       never checked that either rail reached its target, so a wrong rail would have shifted
       core_f0_high unseen.
     - medium
     - The core bench sets rail_aux where the rail divider, the offset generator and the trim ladder
       at code 8 put it at the same corner, and its post script fails when either rail ends more
       than 1 mV from its target.
     - core bench (rail errors in its figures), tests of the core post script
   * - The trim bench printed whether a mismatch sample kept one draw through the trim (the
       repeated trim point's Q and offset) and bounded neither, so a redraw between the search and
       the corner would have passed.
     - medium
     - The trim procedure stops with an error when the repeated point's Q differs by more than
       0.01 or its offset by more than 1 uV.
     - every bench that trims, tests of the trim procedure with a stand-in filter
   * - The regulator noise share left out the offset generator, whose noise reaches rail_aux
       through the ladder, and its test used a printout of two blocks.
     - medium
     - The offset generator counts in the share. A test reads the instances of gmc_bpf and
       requires every one but the coupler and the core to be claimed, and checks the share over a
       printout with a device under every instance.
     - noise bench (reg_share_pct), tests of the noise share
   * - No test called either trim procedure, so dropping the 27 C condition from the search or
       keeping the last candidate code instead of the nearer one passed every test.
     - medium
     - Both procedures are tested against a stand-in filter of known Q against code, temperature
       and supply that records every setting: the search runs only at 27 C and 3.3 V, the nearer
       code is kept on both sides of a midpoint, and a NaN Q stops the trim. The Monte Carlo
       weights of the model records are tested for the known mean and covariance.
     - unit tests of the trim procedures and the weights
   * - The model records compared the model with typed-in bench figures, so the comparison could
       never fail.
     - low
     - `make model-records` runs the im3 and noise benches after the model runs, and the records
       read their figures and stop when one is missing or older than the model runs.
     - make model-records, tests of the records' reading
   * - The flow bench rounded the derate to 0.1 %, so 4.95 % would have printed 5.0 and passed.
     - low
     - The constraints set 5.2 %, which single-precision net delays read back above 5 %, and the
       bench prints the least derate unrounded.
     - flow bench (flow_derate), tests of the flow bench's timing reader
   * - The loop probe of the stability bench, ideal sources, sat in spice/regulator.spice, a
       product block that a drawn regulator's LVS will refuse.
     - medium
     - The probed regulator is a bench-only wrapper that the stability bench includes in place of
       the product's regulator level, and the bench sets each probe with alter.
     - stability bench (pm_tune, pm_aux)
   * - The soft start's detector output floated below the detector's threshold (a false release
       near 1.4 to 1.53 V), and the detector had no hysteresis, so a droop of vdd through the trip
       could toggle the release.
     - high
     - A resistor load holds the detector output at vdd from 0 V, a pull-down holds the release
       low below the inverters' thresholds, and a switch on the hold node shorts one unit of the
       detector divider once released, for 0.18 to 0.20 V of hysteresis. The first stage is sized
       so that its trip current sits near the NMOS's zero-temperature-coefficient point.
     - brownout bench (release_threshold, brownout_hysteresis), start-up bench droop cases
       (droop_shift, droop_recovery)
   * - The recentring rule written on the trim ladder (one coarse unit is about 1.6 % of delta) is
       off by about three times.
     - low
     - Measured on the drawn ladder: one coarse unit moved from the top to the bottom lowers every
       code by 4.6 % of delta, and one moved back raises it by 5.1 %. The rule on the schematic
       says so.
     - ladder bench (tap ratio at codes 0, 8 and 15)
   * - The documents gave no loads or levels for most pins, no supply current per supply, no
       power-up order or brown-out behaviour, a wrong first trim step, no settling time between
       code loads and no action for a search that fails, claimed a fourth-order filter no run had
       shown, and disagreed with each other on several figures.
     - low
     - The datasheet is a user guide with those items, each figure stands once and names its run,
       and the fourth-order mode is described as planned.
     - the datasheet and the overview; no run
   * - The core's schematic carried none of the drawn core's wiring, so the schematic view gave
       IM3 of -38.1 dBc at tt.
     - high
     - Wire loads from the core's extraction, left out of its LVS netlist.
     - im3_schematic, noise_input_schematic

Plan beyond the specification
-----------------------------

These rows come from the review of the plan's section "Beyond the specification". None of the
parts they cover is built yet, so each row names the run that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Power-down with the bias off leaves each native follower's gate on its filter MIM at 2.3 to
       2.65 V, and with the gate clamped to vss the native device still conducts about 40 uA at
       ff and 85 C.
     - high
     - Hold the references, clamp each follower gate to vss behind its filter resistor, then turn
       the bias off. A g5v0d10v5 PMOS opens each follower's drain. Release runs in reverse through
       the soft start. Not built yet.
     - power-down current row at ff_hot and the start-up bench from power-down, once built
   * - One tuning follower for two cores (4.8 mA) needs its gate near 2.86 V at ss and 3.0 V,
       above the op-amp's swing, so rail_tune stops short at vtune 1.8 V and f0 falls to 209 to
       224 MHz.
     - high
     - A follower for each core from a common gate node, or one of twice the width with the phase
       margin rechecked. Not built yet.
     - tuning, stability and start-up benches of the fourth-order mode at ss_cold and ss_hot,
       once built
   * - In a maximally flat cascade at 20 mV tones the second section sees about 50 mV a tone and
       its IM3 reaches about -34 dBc, and both cores' 2 MHz currents on one rail add about -38 dBc.
     - high
     - The cascade is budgeted in the model first, IM3 is taken at tones of equal output amplitude
       to the second-order test, and rail_tune's impedance at 2 MHz falls near 4 ohm or each core
       gets its own follower. Not built yet.
     - model records of the fourth-order mode and its im3 bench, once built
   * - The flat extracted macro leaves the stability bench no net for its probe, so the phase
       margin rows could not run on it.
     - high
     - The benches keep the extracted leaves, and the macro's own configuration runs DRC, LVS and
       a closed-loop row (settling after a vtune step, rail impedance) on the flat macro. Not
       built yet.
     - signoff/gmc_bpf_macro.toml, once built
   * - A stagger by a capacitor ratio of 1.133 cannot reuse the signed-off core, and with 10 % MIM
       the MIM corners move the ratio by +/-10 %, so the bandwidth spans 32 to 38 MHz.
     - medium
     - Stagger by capacitance only with at least 12 % MIM on node 1 and both sections new, or a
       synchronous pair of the signed-off core, chosen by the model. Not built yet.
     - model records and the tuning bench of the fourth-order mode, once built

Offset generator steered by the trip point
------------------------------------------

The process skews left the gain at fs, 85 C below 10 dB, so a new law for the auxiliary offset
was proposed: a term that the replica's trip point against half of rail_tune steers, whose
temperature slope takes the sign of the skew. A reviewer with no part in the proposal simulated
its pairs alone in small decks and worked the rest by calculation. The rows below are what was
found, with the fix as built.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The tail of the replica-steered pair had its gate at the trip point, like the pair itself,
       so it sat in triode and carried about half the replica current. Its gain fell with heat
       while the replica current rose by 59 %, and the gain at fs, 85 C stayed near 9.4 dB.
     - high
     - The tail is a PMOS copy of one replica PMOS into a diode of four weak-inversion NMOS units,
       mirrored three to two, so it keeps 0.14 to 0.38 V of headroom at vtune 1.2 to 1.8 V. The
       law was refitted to block runs of the built circuit at five processes, three temperatures
       and the skew crossings.
     - trim bench at the four corners and six skews, drift run
   * - The resistor-defined pair could not be both flat and inside a 1.5 uA cap, and it had not
       been simulated.
     - medium
     - The second pair is not degenerated. Its tail comes from a resistor branch on rail_tune, so
       it stays within 2 % from -20 to 85 C while the replica tail moves by -19 and +25 %, and the
       fit uses that difference. Both pairs see the same inputs and saturate together, so the
       output can never exceed the difference of the two tails.
     - block runs of the generator (design notes), trim bench
   * - A term that sinks at fs and ff could lift rail_aux past 1.90 V at vtune 1.8 V and code 15.
     - medium
     - At 85 C, 1.8 V and high R the generator raises rail_aux by at most 37 mV (fs) and 14 mV
       (ff) against the ratio alone, from block runs with R_x at its corner. The start-up bench
       gives at most 1.854 V at the skews.
     - startup bench at the skews and at fs, 85 C with high R and C
   * - The fit held R_x at one value, although it moves by +14 % and -15 % between the R corners
       and by +3 % and -2 % over temperature.
     - low
     - The fit takes R_x from a ladder unit simulated at each corner and temperature.
     - block runs of the generator
   * - The trip point's mismatch is 5.3 mV sigma, which a large term turns into drift.
     - low
     - The tails stay near 1 uA, the law's scale. Over 20 samples at tt the generator's offset at
       27 C has a sigma of 3.5 mV and its change to 85 C 1.0 mV.
     - trim bench with 10 samples at the four corners
