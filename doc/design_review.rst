.. ----------------------------------------------------------------------------
.. design_review.rst    Review findings and what covers them
.. ----------------------------------------------------------------------------

=============================
1 Design review of the plan
=============================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete case
against it. The table gives the failing case, its severity, the fix that the
design carries, and the row, bench or run that covers it. Rows are those of
signoff/lna.toml and its locked limits.

1.1 Findings
============

The findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Gain goes as I^k (k 0.75 to 1.2). With I_bias = I_unit·(N0 + code)
       a 0.8 dB step forces N0 of 11 or more, and a slow hot corner that is
       4 dB low at code 8 pins the search at code 15.
     - fatal
     - Steps designed to 0.95 dB, the typical corner picks a code near the
       dB midpoint (4 to 6), cascoded replicas, untrimmed spread measured,
       target 28.5 dB.
     - Rows trim, trim_step and untrimmed at every corner, trim with 8
       mismatch samples; the trim-range run (make trim-range).
   * - DR-2
     - The cap_cmim corners move every ladder capacitor by ±10% with the
       coils fixed, so a ladder designed for exactly 7.2 to 8.5 GHz leaves
       S11 near -5 dB at one band edge.
     - fatal
     - Ripple band designed for 6.8 to 9.0 GHz, part of the second
       resonator's capacitance in cap_cmim.
     - Row match at every corner; the ladder tolerance run (make ladder).
   * - DR-3
     - Ladder loss at the band edge, hot, with caps at +10% plus a gate-bias
       resistor of 6 kohm or less puts NF near 9 dB at ss_hot.
     - serious
     - Wider ladder, Rb1 of 8 to 12 kohm.
     - Row noise at every corner.
   * - DR-4
     - At ss_hot and the top code the turn-on kicks the Mn1/Mn2 gates by 70
       to 130 mV with a τ of 2 ns or more, and the supply ring reaches the
       Mn5/Mn6 gates, 9 to 16% at 5 ns in all.
     - serious
     - Settling budget by path, Rb1 of 8 to 12 kohm, Rb2 from a bypassed vb2
       as tank 1's loading resistor, stage 2 at a higher overdrive.
     - Row settling at every corner; the settle bench prints the Mn1 and
       Mn5 gate excursions at 5 ns (g1_kick_mv, g2_kick_mv).
   * - DR-5
     - A 70 uA off budget leaves replicas with 10 to 18% mirror error, and a
       diode replica sits at another drain voltage than Mn1 and Mn5.
     - serious
     - Off budget of 120 uA, replicas of about 45 uA, cascoded replicas.
     - Row trim with 8 mismatch samples; row power; the replica-to-stage
       ratio of the trim-range run.
   * - DR-6
     - A degeneration coil ten times too small still leaves S11 between -5.7
       and -6.9 dB, so the planted match fault could pass.
     - serious
     - The planted match fault halves the ladder's shunt coil.
     - Fault ladder_shunt_coil_half on spec:match.
   * - DR-7
     - A DAC fault drawn only in the layout script is caught by LVS and moves
       no model figure.
     - minor
     - The patch changes the schematic and the layout script together, so
       LVS of the patched DAC matches (signoff run of lna_trim_dac on the
       patched copy, 2026-12-22), and the model's gain steps by 1.55 dB at
       ss_cold (signoff sim of the model bench on the patched copy,
       2026-12-22).
     - Fault dac_msb_group_half on spec:model_step.
   * - DR-8
     - Every bench runs its own search and the trim rows add 28 seeded runs,
       about 113 CPU minutes in all.
     - serious
     - Short search transients from the on-state operating point in one
       ngspice session, the 16-code sweep in seedless runs only.
     - Wall time of .ci/run, recorded in the README (188 s on 8 cores for
       the first landing, 1178 s with the extracted core, the model bench
       and its fault on 2026-12-22).

1.2 Second review
=================

A second reading of the plan and the specification gave the case below. It
held for the plan and was checked on the circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CM-1
     - The differential μ factor from rfp/rfn to outp/outn cannot see
       common-mode loops, because the two halves' currents cancel in vdd, vss
       and cas. The pairs have no tail source, so common-mode signals see
       two-stage gain and return through the shared rails and cas. A balun
       that leaves the common mode open could let them oscillate while every
       locked row passes.
     - serious
     - μ is computed for the common-mode two-port too (rfp tied to rfn, outp
       tied to outn) with the package and the transistor-level cas driver,
       and one turn-on transient runs with the source's common mode open.
     - Project rows stability_dm, stability_cm and settling_cm_open at every
       corner (stability and settle_open benches).

Both two-ports hold μ of 1 or more from 0.1 to 30 GHz at every corner
(stability bench at each corner, 2026-12-21, schematic). The
lowest value, just above 1, lies at 0.1 GHz, where the ladder's series
capacitors leave the input nearly lossless and isolated. The common-mode
port 2 returns to the on-chip ground, where the detector sits. Returned to
board ground instead, it drives the output's common-mode current through the
1 nH ground coil back into the ladder's first resonator, and μ falls to about
-0.85 near 10.5 GHz at every corner. The detector never offers that path, so
the figure is printed (mu_cm_board_min) and gates nothing. The turn-on with
the source's common mode left open settles as fast as with it grounded.

1.3 Review of the first cut
===========================

The first cut was reviewed as built, on the schematic, before the core was
drawn. The findings below were each shown with the named bench at one
corner. The fixes were made while the core was drawn and are judged on the
extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC-1
     - The ladder gave one reflection zero at 6.6 to 6.8 GHz, below the
       band, and S11 rose to -8.76 dB at 8.5 GHz at ss_cold. The gain fell
       by 1.5 dB from 7.5 to 8.5 GHz.
     - serious
     - The gate impedance of the extracted pair is measured at every corner
       and the ladder synthesised against it, then refined over the corners
       (goslna.ladder). The termination's Q is 2.6, below the prototype's
       5.0, so the synthesis needs no change of Ls or pair. Tank 1 is tuned
       above the band centre. S11 is -16.8 dB or better at every corner.
     - Rows match and gain at every corner; make ladder (Input ladder, sections 1.2 and 1.3).
   * - FC-2
     - At ss with rppd and cap_cmim at bcs the search picked code 15, and
       at ff with them at wcs code 1, so the trim range was used up at the
       crossings.
     - serious
     - Stage 2 moved to 1.5 um fingers, out of velocity saturation, which
       lifts the trim range at ss_hot from 5.5 dB (first cut, schematic) to
       6.8 dB (CI run of 2026-12-22, extracted). A quarter of the tank
       2 load is a PMOS in deep triode, which does not follow the rppd
       corner. The DAC's base grows from 12 to 13 units, so the largest step
       stays under 1 dB over mismatch. The typical corner picks code 6.
     - Rows trim_margin at every corner (8 samples) and trim_margin_ff_hot,
       trim_margin_ss_bcs and trim_margin_ff_wcs at the crossings; make
       crossings with 8 samples.
   * - FC-3
     - A singular matrix at one code's operating point, recovered by gmin
       stepping, failed the search at ff with wcs passives, sample 4.
     - serious
     - The search accepts a recovered point only after it checks the
       outputs (within 100 mV below vdd) and the supply current (2.25 to
       9 mA) of every probe, and fails otherwise.
     - Unit tests on the recorded ngspice output
       (tests/cases/ngspice_singular_recovered.log) and on probes off their
       operating point.
   * - FC-4
     - The stage 2 replica was one 1 um finger with a ratio σ of 7.6 to
       9.4%, against the 3% of the plan.
     - minor
     - One 1.5 um finger, the finger of the new stage 2 pair, at the same
       45 uA. The off current is unchanged. Two fingers would add 45 uA of
       off current (52 uW of average power) for a σ smaller by √2.
     - make mc (Trim under mismatch, section 1.2); row trim with 8 samples.
   * - FC-5
     - The README named only "the tools of the chip machine".
     - minor
     - The README lists each tool, its version and the kit.
     - README section 3.
   * - FC-6
     - In a fresh clone with an empty HOME, make check stopped at once with
       "No module named pytest", because only .ci/run made the virtual
       environment.
     - serious
     - make check creates build/venv from requirements.txt itself, and
       .ci/run calls make check.
     - .ci/run in a clean clone with an empty HOME.

=========================================================
2 Review of the trim search logic and the drawn macro
=========================================================

The calibration logic and the plan of the drawn macro were reviewed before
design work by a reviewer who had only the specification and the plan, with
the landed circuits and records to read. Every finding is covered below,
SR-2 by the drawn macro lna_core.

2.1 Findings
============

The findings of the review of the trim search logic are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - ngspice applies one maximum step to a whole transient, so a 6.5 us
       closed-loop run at the 2.5 ps that the tone needs is 2.6 million
       steps, about 6 hours a corner on the extracted LNA.
     - fatal
     - A bench-only Verilog-A element holds the step at 2.5 ps during the
       bursts and the function pulse only, and lets it grow to 1 ns
       elsewhere. Only deciding windows carry a burst.
     - Rows function and function_typical with the logic acting at every
       corner, row search_bench, and the CI wall time in the README.
   * - SR-2
     - With lna_core as the one drawn leaf, the model's block benches lose
       the cells that they name, so the model rows and the DAC fault fail.
     - fatal
     - The four drawn cells stay listed beside lna_core, and the passive
       groups stay schematic subcircuits.
     - Rows model and model_step at every corner with lna_core drawn and
       extracted, and the fault dac_msb_group_half, which redraws the DAC
       inside the macro.
   * - SR-3
     - Turning on the DAC's MSB shares its unit gates with pbias, which only
       the 5 uA diode holds, so a bit decided in the next window could read
       the gain before the bias has settled.
     - serious
     - The change is made at the end of a window while the LNA is off. The
       plan decided each bit in the next window, 955 ns later, which left
       0.12 of a step at ss_cold after 6 to 8. Each bit is now decided one
       window later, 1954 ns after its change.
     - Row code_step at every corner (changes 6 to 8, 8 to 12, 12 to 14
       and 8 to 4, largest residual at most 0.1 step).
   * - SR-4
     - Near code 15 at ss the steps are about 0.2 dB, so the Python search
       (nearest code to 28.5 dB) and the logic (largest code below the
       detector's threshold) can differ by two codes.
     - minor
     - The function bench takes its Python reference by the logic's own
       rule, the lower code of the pair that brackets 28.95 dB.
     - Row search_agreement at every corner; make crossings.
   * - SR-5
     - XSPICE's dac_bridge defaults (1 ns edges, 1.0 V high) leave a set
       bit's off switch near threshold at 1.32 V, which leaks into pbias.
     - minor
     - The benches' dac_bridges switch between 0 V and vdd in 100 ps, and
       rst_n is low from t = 0, so the operating point has code 6.
     - Rows function at ff_cold and search_agreement.
   * - SR-6
     - Datasheet: at 400 uV EMF, output noise scatters the search's
       readings past the 2 dB spread; section 6 gave stale settling.
     - serious
     - Name a burst of at least 1 mV EMF; give settling once.
     - Datasheet, sections 6 and 7.2.

=====================================
3 Review of the margin on the macro
=====================================

Section 11 of the architecture (Margin on the macro: passives, balance, power
and search time) was reviewed before its work began by one reviewer who had
the specification, the plan, the landed macro and a complete clean-clone CI
run. About 50 .op and .ac runs and two settle transients were made on the
extracted macro, one thread each, and the budgets were worked by hand, while
section 11.2 was not checked with numbers. Two findings were fatal and two
serious, and the plan was rewritten for all four.

3.1 Findings
============

The findings of the review of section 11 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-11
     - At a fixed code the stages' gain barely follows the MOS process (ss
       against ff at the same supply and temperature, 0.18 dB), because the
       DAC sets their current. A 1.1/0.13 um PMOS with its gate at vss is
       1.46 times as resistive at ss as at ff, and 2.09 times from ff_cold
       to ss_hot. With both tanks damped by such loads at the same tt gain
       (Rb2 raised to about 2 kohm, R2 removed), the nine-condition spread
       at code 6 grows from 4.10 dB to 7.49 dB with the gates at vss, wider
       than the 6.6 to 7.7 dB trim range, and to 5.19 dB with the gates
       from a 2.5 uA PMOS diode.
     - serious
     - The plan names no PMOS tank loads. A change to the spread is taken
       only if the spread over the nine conditions at a fixed code comes out
       narrower than 4.10 dB, or if the trim range grows by more than the
       spread (the architecture, section 11.1).
     - The eleven-condition table at a fixed trim code (make conditions, in
       the datasheet). Rows trim_margin at tt, ss_hot, ss_cold and ff_cold
       (8 samples) and trim_margin_ff_hot, trim_margin_ss_bcs,
       trim_margin_ff_wcs, trim_margin_ss_mixed and trim_margin_ff_mixed at
       the crossings, every picked code 2 to 13. make mc and make
       crossings with 40 samples.
   * - SR-12
     - At tt the stages take 4.4124 mA on (232 uA a code), and the off
       current is 25.45 uA plus two replicas of r uA each, so one code above
       the picked one the average is P(7) = 201.0 + 2.53·r uW. A 220 uW
       goal needs r of 7.5 uA or less, a replica 6.3 times smaller. Its copy
       σ rises from 5.2 to 6.3% to 13 to 16%, and the untrimmed σ to about
       1.0 to 1.3 dB, which is 4 to 5.5 dB over 40 samples from mismatch
       alone.
     - fatal
     - The power step targets at most 260 uW at the picked code, with the
       replicas halved (249.7 uW at code 6, 261 uW at code 7). The 220 uW
       goal is kept and needs a cut of the on current, named with its cost
       in gain and noise (the architecture, section 11.3).
     - Row power (power bench at tt) and make mc with 40 samples, in the
       later power work. Neither has been run for this finding yet. A cut
       of the on current will be judged on row noise and make noise-budget,
       and smaller replicas on rows settling and settling_cm_open.
   * - SR-13
     - The lna benches used 14,220 s of single-thread time in 1,851 s on
       8 cores (96% packed), 4,181 s of it in the four function benches.
       The one-window search saves about 794 s, which leaves at least
       1,678 s on 8 cores for the benches and 2,184 s with the faults, cells
       and build, before any new row, against the 30 minutes of CI.
     - serious
     - CI is budgeted in single-thread seconds, at most about 10,300 s for
       the lna benches. code_step (1,669 s), settle_open (1,191 s) and the
       32 trim sample runs (2,470 s) are shortened without easing their rows
       (the architecture, section 11.3).
     - The wall time of a clean-clone .ci/run, recorded in the README,
       which measures the budget only. Shortening code_step, settle_open and
       the trim sample runs is later work.
   * - SR-14
     - With 7 of the 26 cascode fingers left on the tank for a low-gain
       mode, the cascode source x1p falls from 0.496 V to 0.338 V at tt and
       to 0.190 V at ss_hot, code 7, where the lowest band gain is 23.56 dB,
       under the 24 dB row. At the ss crossing with bcs passives and code 15
       it is 21.76 dB, and the low-gain step is only 7.1 to 9.0 dB. Steering
       fingers added beside the full cascode instead cost 1.5 dB of
       high-gain gain from the x1 capacitance and give a step of only 10.0
       to 10.4 dB.
     - fatal
     - The high-gain cascode stays at full width. The attenuation is taken
       after stage 1 (a switched shunt across tank 1 or the stage 2 gates,
       for example), with its off-state capacitance counted in the high-gain
       tuning, and every high-gain row is rerun at ss_hot, code 15, and at
       the ss crossing (the architecture, section 11.4).
     - No run yet. Section 11.4 of the architecture gets its own review
       before the low-gain mode is built, and the rows of that work in both
       modes will cover it.
   * - SR-15
     - A sweep of 13 pairs of LD1 and LD2 at tt reaches a flatness of
       1.21 dB at best (4.05 nH and 4.25 nH), and 1.26 dB with 3.9 nH and
       4.55 nH.
     - minor
     - The retune targets 1.2 dB at tt and 1.5 dB at every corner. A lower
       figure needs the stagger or the loaded Q of the tanks as well (the
       architecture, section 11.1).
     - Rows flatness (gain.flatness_db, the gain's spread over 7.2 to
       8.5 GHz, at most 1.5 dB at every corner) and flatness_typical (at
       most 1.2 dB at tt).
   * - SR-16
     - Counted with Cc and the Mn5 gate, Rb2 looks like 628 ohm at d1 and
       gives 77% of tank 1's damping, not 85%. With Rb2 at 2 kohm in rppd,
       the passive crossings still move the gain by +0.70 dB at ff_cold.
     - minor
     - The plan's table of tank damping uses 77%, and any damping change is
       judged on the table of conditions at a fixed code with the passives
       mixed.
     - The eleven-condition table at a fixed trim code (make conditions),
       whose ss_mixed and ff_mixed crossings mix the rppd and cap_cmim
       corners.
