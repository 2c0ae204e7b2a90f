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

Review of the first landing
---------------------------

The first landing was read again as a design review, from its netlists,
benches and one whole CI run. These rows carry its cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The convert deck started the macro enabled and held EN, both CMFB
       nodes and the summing nodes through bench switches. In use every
       conversion starts from power-down, and through the wake-up wait
       (CLKA low, PH2 high) each CMFB node floats, so a common mode far from
       balance at the first strobe could cost the MSB.
     - serious
     - Both integrators carry precharge switches (SPOP, SPON, SPC, SPIP,
       SPIN) driven by a new port PRE. The logic holds PRE high whenever the
       analog clock is off, so in power-down every output, CMFB gate and
       summing node sits on VCM or VBN (both at VSS then), and through the
       wake-up wait each CMFB capacitor charges to VCM − VBN, its balance.
       PRE falls half a period before CLKA first rises. The convert deck
       ramps VDDA from zero, holds the macro powered down for 26 us with the
       bench clock running and places no element inside the macro. The core's
       diodes run without self-heating and the deck at a gmin of 1e-11 S,
       because the transient stopped on them otherwise.
     - convert at every corner (x_error −0.00662, −0.00638 and −0.00760 at typical, slow and fast with the extracted integrator 1 and the previous comparator, in the CI run on commit feebe2b, and −0.00638, −0.00495 and −0.00737 with the wider comparator in the CI run named in the README); standby at the fast corner.
   * - V2
     - The noise bench scaled the summing-node voltage noise by 5.4 pF, so
       switch noise that moves both plates together set the figure and the
       core's noise was missing.
     - serious
     - The bench estimates the charge frozen on the summing nodes at the end
       of Φ1 (the whole node) and of Φ2 (Cint1), with the DAC code set to the
       nearest integer of X, so the core and bias lines enter with their
       weights. It prints the figure integrated to 1 GHz and to 10 GHz, and
       the kT/C of a kit rhigh resistor and of a fully-on switch.
     - noise at every corner: 0.026, 0.017 and 0.042 C (typical, slow,
       fast); the 1 GHz and 10 GHz limits differ by at most 0.23% and the
       resistor and switch read 0.998 and 1.004 of kT/C in runs by hand.
   * - V3
     - The phase gaps were set by the wiring load: 7.6, 3.6 and 6.4 ns at the
       end of Φ2 in the macro at typical.
     - serious
     - Not fixed. A self-timed generator with 36 to 44 ns gaps was built, but the
       conversion transient stopped at its phase edges at every corner, so it
       was not landed (``doc/failures.rst``). Listed as open.
     - convert prints ``gap_min_ns`` and ``sequence_ns`` for one fine period
       at every corner, held by the project rows phase_gap (at least 20 ns)
       and phase_sequence (at most 300 ns). The old generator gives 3.59 to 4.50 ns in the CI run.
   * - V4
     - The trim temperatures had never been converted.
     - serious
     - The conversion from power-down runs at typical process, 0 C and
       100 C.
     - Runs by hand in ``doc/conversions.rst``: x_error −0.00684 at 0 C and
       −0.00467 at 100 C. The 0 C run needed a 3 us VDDA ramp, because with
       the 4 us ramp of the signed deck ngspice stopped at the start of the
       fine cycles.
   * - V5
     - One conversion cost 21 to 22 CPU-minutes, twice the plan's 10.
     - serious
     - Not fixed. A profile shows about 480 time points a fine period, most
       of them within 60 ns of each clock edge, at ngspice's XSPICE setting
       of trtol = 1. Three tries at a looser step control stopped on the
       npn13G2 model (``doc/failures.rst``). Listed as open.
     - ``cpu_s`` of convert; the run time that ``.ci/run`` prints.
   * - V6
     - α = 8.3 was chosen to make VBEL + α·ΔVbe flat, which does not
       minimise the error after the two-point trim. On the bias and core
       operating points from −40 to 125 C, the trim at 0 and 100 C leaves
       0.81 C of curvature at α = 8.3 and about 0.1 C near α = 9.2.
     - minor
     - α = 9.16, taken from the model bench's core tables at typical, slow
       and fast by the smallest worst error after the two-point trim. The
       back end, the model and the tests share the one constant
       ``ardenz.backend.ALPHA``.
     - ``python3 -m ardenz.model_bench --alpha-scan`` on the three sweep
       files of the model bench, run by hand: worst 0.145 C at 9.16
       (0.130, 0.138 and −0.145 C at typical, slow and fast), against
       0.813 C at 8.3, 0.261 C at 9.0 and 0.162 C at 9.2. The model bench
       holds trimmed_error at every corner and over 30 mismatch samples.
   * - V7
     - int1_loop, int2_loop and offset fed the integrators from ideal 1 uA
       sources and a 1.2 V VCM at every corner.
     - minor
     - All three take their bias lines from the bias cell.
     - int1_loop 87.8/76.3, 87.7/77.0 and 86.3/76.1 degrees on the
       extracted integrator 1; int2_loop 83.7/84.4, 84.5/84.6 and 84.0/84.5
       degrees (typical, slow, fast); offset worst of 30 seeds −0.353 mV on
       the extracted integrator 1.
   * - V8
     - ``make convert`` failed on a fresh clone, because the run folder's
       header was given relative to the project's root, and the README
       needed a third set-up command.
     - serious
     - The run folder is absolute, and ``make convert`` and ``make check``
       make the Python environment when it is missing.
     - ``make convert`` from a fresh clone with an empty HOME: X 15.55838,
       μ 0.347886, T 26.832 C, recorded in the README.
   * - M2
     - The comparator reached 3.24 mV in 20 seeds against its 3 mV share,
       and y1 and y2 out of reset had no run.
     - minor
     - A 30-seed bench, ``coarse_offset``, holds the comparator to 3 mV and
       its sum with y1 and y2 out of reset to 5 mV. The comparator's input
       pairs are now 300 um² and its latch NMOS 32 um², which meets the
       first. Pairs of 400 um² stopped the conversion and were not landed
       (``doc/failures.rst``). The sum is not met, because neither reset
       stores its OTA's offset, and is listed as open.
     - coarse_offset, 30 seeds at typical, run by hand with the landed
       comparator: comparator 2.57 mV worst, total 10.9 mV. Whole
       conversions at typical, slow and fast with it: x_error −0.00638,
       −0.00495 and −0.00737. The CI run named in the README repeats both.

Review of the third landing and of the pair swap
------------------------------------------------

The third landing was read again as a design review, and the change that it
called for, the swap of the bipolar pair at every phase, was then reviewed
against the netlists. These rows carry both sets of cases. The runs by hand
named here were made on 2026-12-20 with this landing's circuit (schematic
netlists); the README's results table gives the CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The kit draws each npn13G2's emitter area with a 10% (1σ) spread
       whatever its Nx, so a fixed pair spread X at −40 C by 8.4% over the
       fixed seeds and left 1.66 C of the 2.0 C after the two-point trim.
     - serious
     - QA and QB swap their currents at every phase, so every ΔVbe that the
       DAC samples comes from one transistor at both currents. X of the
       core's operating point is (VBE_A + VBE_B)/(ΔVbe_A + ΔVbe_B).
     - Project row mismatch_budget (model bench, 30 seeds, ±0.5 C) and the
       stretch row one_point_error_mismatch. ``make mismatch`` converts
       seeds 8, 24 and 26 on transistors (``doc/conversions.rst``).
   * - W2
     - The core-ratio fault ended as an error at the slow corner, because
       the parameter bench needed the fine loop to balance and a core beyond
       code 31 gave it one decision only.
     - serious
     - The fine-cycle bench forces every feedback decision and fits
       integrator 1's drift at two codes (the feedback group off and on), so
       it needs no balance. The model converts an out-of-range core as the
       macro would, with the SAR at code 31 and the fine loop overloaded,
       and prints its error.
     - The fault ``core_source_ratio`` at every corner. By hand on a patched
       copy: 6.92, 7.18 and 7.28 C at typical, slow and fast, with X about 34
       at −40 C.
   * - W3
     - The model read X 0.0053 above the transistors at the slow corner,
       with no cause found.
     - minor
     - One recorded attempt (``doc/failures.rst``): settling of integrator
       1's common mode and of the core after the wake-up wait moved the
       fine-cycle bench's shift by at most 0.0005, so it is not the cause.
       Nothing new is carried into the model. Still open, inside the 0.01
       limit.
     - x_difference of convert at slow: +0.00525 by hand with the swapped
       core.
   * - W4
     - Whole conversions with mismatch compared two dies, because ngspice
       draws mismatch in expansion order and the convert deck expanded the
       logic's buffers and the level shifters before the core.
     - serious
     - The bias and the core come first in the macro, and the macro comes
       first in the convert deck. The convert bench compares the core at the
       end of the wake-up wait with its operating point in state B and fails
       beyond 0.5 mV. The conversion and the operating point run with
       ``gmin=1e-11`` and ``rshunt=1e12`` at every corner.
     - ``wait_offset_mv`` of convert (0.080, 0.224 and 0.003 mV at typical,
       slow and fast by hand) and ``make mismatch``.
   * - W5
     - One mismatch sample steps by about 0.15 C where k_lo changes, the
       sub-range discontinuity that capacitor-DAC mismatch causes.
     - minor
     - Not fixed. Dynamic element matching of the DAC units, as in the
       thesis on the combined capacitance and temperature converter (section
       on dynamic element matching), is left for a later mode, because the
       step is well inside the limits.
     - The datasheet's temperature-error plot over the mismatch samples.
   * - SW1
     - SWAP taken from PH2D would move on the edge that ends Φ2, racing the
       DAC's Φ2 switches and Cint1's output switch by under 1 ns.
     - serious
     - SWAP comes from a latch in the phase generator that PH2 sets and PH1
       clears, so it moves only while every plate floats. Its pull-down is
       weak, so it falls between PH1 and PH1D.
     - The phase-edge check of convert, which includes SWAP and fails on
       any edge out of order, at every corner. The timing bench at the nine
       corners of ``doc/crossed.rst``.
   * - SW2
     - The swap-settling budget was 14 times too loose, because the
       residues of VBEL and VBEH add, weighted by k + 1 and k.
     - minor
     - Project row swap_settling, 0.7 uV at every sampling instant with the
       DAC's heaviest load and the swap running, at every corner. The core's
       unit sources carry 2 uA, because at 1 uA VBEL missed by 6.7 uV at
       slow (``doc/failures.rst``).
     - The swap bench: 0, 0.1 and 0 uV at typical, slow and fast on the
       short deck by hand.
   * - SW3
     - Each transistor's own node would swing by ΔVbe in under 1 ns at every
       swap, where the simulator already stopped on the npn13G2.
     - minor
     - 0.2 pF on each transistor's node, steering gates that rise in about
       15 ns, and the short deck at the three corners before anything else
       was built.
     - The short deck's runs in ``doc/failures.rst``, and the conversions
       at every corner.

Review of the fourth landing and of the core layout
---------------------------------------------------

The landed macro with the swapped pair was read again, and the plan's core
layout was then reviewed against the core's netlist. These rows carry both
sets of cases. A run named here is a bench of ``signoff/ardenz.toml`` or of
``signoff/core.toml``, and the README's results table gives the run that
made each figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - At the slow corner SWAP falls 1.4 ns before PH1D rises and rises
       10 ns before PH2D, while the steering and the sense switches take
       about 15 ns, so the DAC plates join VBEL while the sense switches are
       still open and VBEL dips 29 to 36 mV before the diode recovers it.
     - minor
     - Not fixed yet. It belongs to the phase gaps, which must put SWAP's
       edge and the sense switches' reconnection at least 20 ns before the
       plates join. The residue at the sampling instant stays inside the
       swap-settling row.
     - phase_gap, still pending (1.90 ns at typical in the run named in
       the README), and swap_settling (0.2 uV at slow in that run).
   * - CR1
     - Once the core is drawn and its layout key is in the macro's
       configuration, a fault that patches the core's schematic no longer
       reaches the macro's figures, and LVS alone catches it.
     - serious
     - core_source_ratio and core_swap_pin patch ``cells/core.sch`` and
       ``layout/core.tcl`` with the same slip, and their builds remake the
       netlists, the layout and the extraction, so LVS still matches.
     - core_source_ratio, caught by trimmed_error at every corner, and
       core_swap_pin, caught by core_mismatch in ``signoff/core.toml``, in
       the run named in the README. On the schematic cells the core's
       row read 1.65 C worst with the pair that never swaps.
   * - CR2
     - The core's mismatch deck drives SWAP itself and nominal QA and QB are
       equal, so no corner figure sees a SWAP line that is tied or stuck in
       the phase generator or the macro's wiring.
     - serious
     - The convert and swap benches print swap_swing, the step of QA's own
       node between the ends of Φ1 and Φ2 over the mean of VBEH − VBEL at
       both ends. It is about 1 with the pair swapping and 0 when it never
       swaps.
     - swap_swing of convert and swap_swing_core of swap, each within 0.9
       to 1.1 at every corner: 1.0000 to 1.0001 on the extracted core in the
       run named in the README. A pair tied so that it never swaps read 0 on the swap deck,
       by hand.
   * - CR3
     - Magic extracts the npn13G2 with its emitter size alone, so the kit's
       default selft=1 returns in the extraction while the schematic runs
       selft=0, worth about 0.02 of X at 27 C.
     - serious
     - ``make layout`` copies signoff's extraction of the core with selft=0
       added to each npn13G2 line (``ardenz/extracted.py``), and both
       configurations name that copy as the core's extracted netlist. Every
       deck therefore runs selft=0.
     - ``tests/test_extracted.py``, and the instance lines of the netlist
       that signoff simulates, which carry selft=0 on all five npn13G2. By
       hand, the core's mismatch deck with nominal devices on the raw
       extraction (selft=1) read X 0.015 to 0.057 higher than on the
       corrected one over the four temperatures and three corners (0.032 at
       0 C, typical), while its trimmed error moved by at most 0.002 C.
   * - CR4
     - The plan's start-up budget added up past its limit (bias 20 us and
       Vbe 5 us more at slow, −40 C).
     - minor
     - The budget is now bias 12 us and Vbe 15 us at slow, −40 C. Only the
       budget was wrong.
     - vbe_settling_enable on the extracted core in ``signoff/core.toml``
       (7.4 us at slow, −40 C) and bias_settling_enable on the macro's
       whole-macro wakeup bench (4.0 us there).
   * - CR5
     - The CPU figures of the plan did not hold together, and a cap on
       devices saves little, because most of a conversion's time is device
       evaluation at about five Newton iterations a time point.
     - minor
     - The conversion keeps its 10-minute budget, and CI prints the time of
       each configuration and of its spec and faults stages. No planted
       fault reruns the model bench over the mismatch samples, and the drawn
       blocks' configurations run beside the macro's. One conversion was
       profiled by stage: the fine periods take 92% of its CPU, at 5.1
       Newton iterations a time point with 29% of the points rejected.
     - The CPU row of ``signoff/pending`` and the times that ``.ci/run``
       prints.
   * - CR6
     - The core's mismatch row includes the core's own curvature, 0.13 C at
       α = 8.76, so it is stricter than the budget's share for mismatch.
     - minor
     - The row is described as stricter than the share, and it uses the
       back end's α through ``ardenz.core_error``.
     - core_mismatch: 0.133 C with nominal devices at typical (schematic
       cells, by hand), and 0.206 C worst over the 30 fixed seeds on the
       extracted core in the run named in the README.
   * - WK1
     - Latches powered up at one tie 5 pF a half from VBEL, VBEH to
       slow-settling VCM; Vbe settled in 25.5 us (slow, −40 C, 439e870).
     - serious
     - Phase latches clear while PRE is high.
     - vbe_settling_enable, whole-macro wakeup bench.
