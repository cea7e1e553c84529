Design review
=============

The plan was reviewed before any design work, by reviewers who had no part in it and worked
concrete cases through it by hand. A second review of the plan added the last two rows. Each
row gives the failing case, its severity, the fix or the reason for none, and the bench or run
that covers it. The figures that close each row are in the README's table of results.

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
     - stability bench at vtune 1.2 and 1.8 V, codes 0 and 15, every corner (pm_tune, pm_aux)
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
     - startup bench case with vccd at 0, stability bench case with vccd at 0; the logic reset
       test is not built yet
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
     - CPU times in the README
   * - One estimate put the top of the tuning range at ss_cold rather than ss_hot.
     - none
     - The survey contradicts it. f0 is simulated at every corner.
     - tuning bench at every corner
   * - The rows that bind the extracted core sit in a configuration of kind models, which never
       extracts, so a layout fault such as a missing C1 via would pass unseen.
     - high
     - The drawn core gets a configuration of kind analog with DRC, LVS and the layout fault, and
       the tuning, trim and model benches run there on the extracted core.
     - not built yet, listed in signoff/pending
   * - With vccd at 0 no trim switch is on, and a megohm default resistor with the op-amp input
       capacitance puts a pole near 0.5 MHz into a loop that crosses near 10 MHz.
     - high
     - The ladder division is made flat in frequency by MIM capacitors joined at tap 8 and a small
       MIM from rail_aux to the tap output. The 100 kohm default resistor to tap 8 is bypassed by a
       MIM, so with no switch on the tap still follows rail_aux above 1 MHz. The stability bench runs
       a case with vccd at 0 at vtune 1.2 and 1.8 V.
     - stability bench (pm_aux_deg is the worst over codes 0, 15 and vccd at 0)
