Design review findings
======================

The plan was reviewed before circuit work began, and a second reading of the
plan added one more case. Each row gives the failing case, its severity, the
fix that the design carries and the test or run that covers it. A run named
here is a bench of ``signoff/ardenz.toml`` unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Controls that change on the rising clock edge reach the DAC and the
       reset switches before STROBE and PH2D, so a reset empties Cint1 before
       the decision and a code change dumps a unit's charge into Cint1.
     - serious
     - Every control passes a phlatch that is transparent only while PH1 is
       high. Reset switches close only when both their RST line and PH1 are
       high. EN falls one period after the last strobe.
     - ``benches/timing.sp``, run by hand at each corner: Q moves 31.8, 42.9
       and 32.3 ns after PH2D falls and 32.5, 39.8 and 33.0 ns before PH1D
       rises (typical, slow, fast). In the macro at typical the gaps are only
       3.6 to 7.6 ns, because the bench loads the phase lines more heavily
       than the macro does, so the 20 ns rule is listed as open. The convert
       bench at every corner. A conversion at typical process, 0 C
       is listed in ``signoff/pending`` until it has run to its end.
   * - R2
     - A SAR step that resets in its first period and integrates in its
       second strobes after the edge on which the next code must leave.
     - serious
     - Both periods of a coarse step reset in Φ1 and integrate in Φ2. The
       logic reads the first period's decision on the falling edge of the
       second and moves the code at the step boundary.
     - convert prints ``n`` and ``k_lo`` beside ``n_op``, the integer part
       of X from the core's operating point.
   * - R3
     - Idle units parked on VSS draw 2.1 pC from QL when the first trial adds
       16 units, so VBEL is low at the sampling instant at the slow corner.
     - serious
     - Idle units park on VDUM, the voltage of a third diode-connected
       npn13G2 with its own unit source.
     - ``benches/coreload.sp`` at the slow corner, run by hand: VBEL dips
       39 mV when 16 units and the Vbe unit join and is back within 0.2 uV at
       the sampling instant, a shift of 1.5e-4 in X. x_accuracy at slow.
   * - R4
     - The model bench re-ran a whole conversion at every corner and sample,
       so CI could not finish in its time.
     - serious
     - Every bench prints its own CPU time, and the macro stays within 450
       MOS devices so that one conversion costs at most 10 CPU-minutes.
     - ``cpu_s`` of every bench in ``build/signoff/ardenz/report.json``;
       the CI run's own duration.
   * - R5
     - At the slow corner, −40 C, the unit current falls to about 0.53 uA and
       a bias sized for typical settles in 29 to 38 us.
     - serious
     - The bias settles in 10 us at typical and 20 us at slow, −40 C.
     - wakeup and powerup at both temperature ends of every corner.
   * - M1
     - The noise estimate counted Cs alone, not the 5.4 pF on each summing
       node that auto-zero freezes.
     - minor
     - The estimate uses the whole summing node. The stretch row is expected
       to miss at the fast corner.
     - noise.
   * - M2
     - OTA offsets carried out of a plain reset add to the comparator's and
       exceed the 5 mV coarse budget.
     - minor
     - Both integrator resets store the OTA offset, and the comparator gets
       3 mV of the budget.
     - ``benches/comparator.sp`` offset, by hand over seeds; a 30-seed row
       of it is listed as open.
   * - M3
     - A level shifter toggled by a running clock draws 25 to 60 nA in
       standby.
     - minor
     - The logic holds CLKA low while EN is low.
     - standby, with the bench clock running.
   * - M4
     - Switches on the summing node leak 0.1 to 0.3 nA each at 125 C.
     - minor
     - Summing-node and Cint1 switches are long-channel or T-switches.
     - x_accuracy at the fast corner.
   * - M5
     - With the DAC switching, VBEL never stays within 0.5 mV.
     - minor
     - CLKA is held low for the wake-up wait, so the core settles under a
       static DAC load, and the settling benches load it that way.
     - wakeup and powerup.
   * - M6
     - The quantisation budget was half the real figure.
     - minor
     - The budget is 1.1e-3 of X, and OTA2 swings ±0.15 V a side.
     - ``tests/test_backend.py`` sweeps X − k_lo from 0.2 to 1.8 through the
       modulator model.
   * - S1
     - The reset period integrates X − k_lo once without feedback, so the
       input's weight through fine cycle 128 is 129·130/2 = 8385, not
       128·129/2. Weighting the 128 fed-back decisions by N(N+1)/2 reads X
       up to 0.023 high, and the error vanishes near X − k_lo = 1, so a few
       corner runs can pass while other temperatures fail.
     - serious
     - The decision strobed at the end of the reset period is d0, and
       X = k_lo + 2·Σ(128 − j)·dj/8385 for j = 0 to 127, in the back end and
       the modulator model. The decision read in the last period weighs
       nothing.
     - ``tests/test_backend.py`` (residues from 0.2 to 1.8 and the weight of
       d0 and d128).
   * - K1
     - Found in the first whole conversion, not in the review. STROBE rises
       while Cint1 still closes integrator 1's loop, so the StrongARM's
       kickback moves y1 by a decision-dependent amount that Cint1 keeps when
       PH2D opens a few ns later. X read 0.069 low at typical.
     - serious
     - The comparator samples y1 and y2 on its own gates through switches
       that open when PH2 falls, before STROBE. The comparator gains a PH2
       port.
     - convert at typical; y1 at PH2D falling against its settled value in a
       62 us run of the conversion deck, by hand.
