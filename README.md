# Ardenz

Ardenz is a thermal-monitor hard macro for a power-management chip on IHP SG13G2. A zoom converter digitises the ratio X = VBEL/ΔVbe of an npn13G2 bipolar core whose two transistors swap their bias currents at every phase. Five SAR steps find the integer part of X, a guard-band step picks the fine range, and 128 cycles of a second-order incremental sigma-delta resolve the rest. A Python back end forms μ = α/(α + X) and the temperature T = A·μ + B after a two-point trim at 0 and 100 C. The target is ±2.0 C from −40 to 125 C, with under 100 nA drawn from the analog supply between conversions.

The analog blocks run on VDDA (2.7 to 3.6 V, sg13_hv devices) and the control logic on VDDD (1.08 to 1.32 V, sg13g2_stdcell). Both share VSS.

```
        VDDA
         |          VBEL, VBEH, VDUM
   +-----+--+ VBP  +--------+      +----------+  +-  +-------------+  y1  +-------------+  y2  +------------+
EN-|  bias  |----->|  core  |----->| dachalf  |---->| integrator1 |----->| integrator2 |----->| comparator |-> DOUT
   +----+---+ VBN  | QA QB  |      |   x 2    |     | telescopic, |      | single stage|      | StrongARM, |   (VDDD)
        |   VCM    | QD     |      +----^-----+     | SC CMFB, AZ |--y1------------------->| two pairs  |
        +----------+---^----+           | BSD       +-------------+                       +-----+------+
                       |                +-------------------------------------------------------+
                       +------------------------------------------ SWAP (phases)
 ardenz_control (SystemVerilog, VDDD): CLKA, EN -> levelup -> phases -> PH1 PH1D PH2 PH2D STROBE SWAP
                                       RST1 RST2 CODE[4:0] GUARD FINE -> levelup -> phlatch
```

## Results

Every figure below comes from `make check`, the command that CI runs, on a fresh clone of commit e6c9c62 on 2026-12-22 with an empty HOME (its `signoff run` of each configuration, run folders in `build/signoff/NAME/spec/`). The macro's spec check ended OPEN with 27 of 29 items met, the two misses being the pending phase_gap and coarse_decision_offset. Every planted fault was caught, `signoff/core.toml` and `signoff/integrator1.toml` passed, and the run took 48 min 4 s on 8 cores. The committed doc/datasheet.rst and its plots were written by `ardenz.datasheet` from the outputs of that run. Every CI run writes them again.

In every macro bench the bipolar core and integrator 1 are simulated from their extracted layouts, and the other blocks from their schematics.

| row | limit | typical | slow | fast | from | bench |
|---|---|---|---|---|---|---|
| x_accuracy_typical, x_accuracy (converted X minus X of the core's operating point) | ±0.02 | −0.00623 (X 15.925) | −0.00774 (X 23.182) | −0.00579 (X 9.844) | extracted core and integrator 1 | convert |
| model_agreement (model X minus transistor X) | ±0.01 | +0.00048 | +0.00739 | +0.00048 | model and extracted core and integrator 1 | convert |
| converting_current | ≤ 40 uA | 33.4 uA | | | extracted core and integrator 1 | convert |
| trimmed_error (two-point trim at 0 and 100 C, −40 to 125 C) | ±2.0 C | 0.131 C | 0.132 C | −0.136 C | model | model |
| trimmed_error_mismatch, 30 mismatch samples | ±2.0 C | 0.240 C worst | | | model | model |
| mismatch_budget (project row), 30 mismatch samples | ±0.5 C | 0.240 C worst | | | model | model |
| one_point_error (stretch, one-point trim at 25 C) | ±1.0 C | 0.149 C | 0.281 C | −0.797 C | model | model |
| one_point_error_mismatch (stretch, project row), 30 mismatch samples | ±1.0 C | 1.232 C worst, not met | | | model | model |
| core_mismatch (project row, `signoff/core.toml`), 30 mismatch samples | ±0.5 C | 0.206 C worst | | | extracted core | core_mismatch |
| bias_settling_enable (−40 C / 125 C), whole macro, the worse of the runs with the code latches written at one and at zero | ≤ 20 us | 3.0 / 2.5 us | 4.0 / 3.3 us | 2.4 / 2.1 us | extracted core and integrator 1 | wakeup |
| vbe_settling_enable (−40 C / 125 C), the same runs | ≤ 20 us | 2.7 / 2.4 us | 3.6 / 3.1 us | 2.2 / 2.0 us | extracted core and integrator 1 | wakeup |
| vbe_settling_enable (−40 C / 125 C), `signoff/core.toml`, bias and core alone with a static DAC load | ≤ 20 us | 5.5 / 4.6 us | 7.4 / 5.9 us | 4.0 / 3.4 us | extracted core | wakeup |
| bias_settling_ramp, vbe_settling_ramp | ≤ 20 us | 0 us | 0 us | 0 us | extracted core | powerup (settled before the ramp ends) |
| swap_settling (project row) | ≤ 0.7 uV | 0 uV | 0.2 uV | 0 uV | extracted core | swap |
| swap_swing (project row, in the macro) | 0.9 to 1.1 | 1.0001 | 1.0001 | 1.0000 | extracted core and integrator 1 | convert |
| swap_swing_core (project row, short deck) | 0.9 to 1.1 | 1.0000 | 1.0000 | 1.0000 | extracted core | swap |
| standby_current | ≤ 100 nA | | | 25.0 nA | extracted core and integrator 1 | standby |
| integrator_offset, 30 mismatch samples | ±0.5 mV | −0.353 mV worst | | | extracted integrator 1 | offset |
| integrator1_phase_margin | ≥ 60° | 87.8° | 87.7° | 86.3° | extracted integrator 1 | int1_loop |
| integrator1_cm_phase_margin | ≥ 45° | 76.3° | 77.0° | 76.1° | extracted integrator 1 | int1_loop |
| integrator2_phase_margin | ≥ 60° | 83.7° | 84.5° | 84.0° | schematic | int2_loop |
| integrator2_cm_phase_margin | ≥ 45° | 84.4° | 84.6° | 84.5° | schematic | int2_loop |
| conversion_noise (stretch, estimate from .noise) | ≤ 0.03 C | 0.026 C | 0.017 C | 0.042 C | extracted core and integrator 1 | noise |
| logic_bench | 0 failures | 0 of 1039 checks | | | logic around the ideal model | logic (Icarus) |
| logic_reset | 0 unknown outputs | 0 | | | | reset (Icarus) |
| logic_setup_slack, logic_hold_slack, logic_route | ≥ 0 ns, ≥ 0 ns, 0 | 1499.0 ns, 0.18 ns, 0 | | | | flow (OpenROAD, slow and fast cell corners) |
| phase_gap (project row) | ≥ 20 ns | 1.90 ns | 2.50 ns | 1.94 ns | extracted core and integrator 1 | convert, not met |
| phase_sequence (project row) | ≤ 300 ns | 40.4 ns | 45.3 ns | 45.8 ns | extracted core and integrator 1 | convert |

Each conversion starts from power-down, with VDDA ramped up from zero. The converted X agrees with the core's two-state operating point within 0.0078 at every corner, with n as the operating point predicts, and the core at the end of the wake-up wait sits within 0.015 mV of its operating point in state B. QA's own node steps by VBEH − VBEL within 0.01% at each swap at every corner, so the pair swaps in the macro as drawn. The model reads within 0.0074 of the transistors. At the slow corner that difference grew from +0.0045 with the schematic core to +0.0072 with the extracted one, because the converted X moved down by 0.003 while the model's X did not, and the slow corner's shift still has no cause (doc/failures.rst). It grew to +0.0074 once the phase latches cleared on PRE. In the slow conversion before that change, five code latches had powered up at one and held it through the wake-up wait, and the core ended the wait 0.22 mV from its operating point, against 0.014 mV now (by hand with `signoff sim` and a cut of the same deck on the circuit of commit 4feb6dd). With the pair swapped, the trimmed error over the 30 mismatch samples is 0.240 C worst, inside the 0.5 C share that the error budget leaves for mismatch, and the drawn core on its own reads 0.206 C worst at its operating points over the same seeds. The one-point trim over the model's samples reaches 1.232 C, so that stretch row is missed. Whole conversions at mismatch seeds 8 and 26 read X about 0.019 below their own core, and seed 24, with the 6 us ramp, 0.0085 below, with the schematic core (doc/conversions.rst). The phase gaps and the coarse-decision budget are not met and stand in `signoff/pending` with their reasons, with every other open item.

Every figure that the extracted core replaced moved little from the schematic core's run on commit 8c87844. x_error moved by +0.0002 at typical, −0.0031 at slow and 0.0000 at fast, the converting current by +0.16 uA, standby by −0.6 nA, and the wake-up times by less than 0.03 us. A mismatch sample's figures are not comparable between the two runs, because ngspice draws mismatch in the order of expansion and the extraction lists the core's devices in another order than the schematic.

| stage of `make check` | time |
|---|---|
| `signoff/ardenz.toml`, whole | 2,838 s |
| its spec check | 2,516 s |
| its planted faults | 321 s |
| `signoff/core.toml`, whole, beside it | 192 s |
| `signoff/integrator1.toml`, whole, beside it | 147 s |
| `make check`, total | 48 min 4 s |

One conversion with the model beside it took 2,179 to 2,198 CPU-seconds in that run, a model bench run 100 to 132 CPU-seconds, and the wakeup bench 161 to 200 CPU-seconds a corner and temperature for its two runs. The three conversions run side by side and set the length of the macro's spec check.

`make convert` on a fresh clone of commit f660151 with an empty HOME, which simulates the macro's cells as drawn (`build/cells/drawn.spice`), printed X = 15.92522, x_error = −0.00623 against the core's operating point at 15.93146, μ = 0.354868, x_model = 15.92570 and T = 27.058 C at typical, the same X as the CI run at typical. It took 2,996 CPU-seconds, on a machine shared with a CI run.

## Getting started

You need the tools of the `chip` machine image on PATH: ngspice 45 with XSPICE and `vlnggen`, xschem, Magic and netgen (the layouts and their extraction), Verilator 5, Icarus Verilog, Yosys and OpenROAD (the logic checks), Python 3.11, and the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`. The sign-off command `signoff` must also be installed. It is the project's sign-off tool, and only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`.

Run one conversion at typical (3.3 V, 27 C) and print X, μ and T:

```
make convert
```

Run the tests and every sign-off configuration (this is what CI runs):

```
make check
```

Both commands make the Python environment in `.venv/` from `requirements.txt` the first time, so on a fresh clone they are the whole set-up. `make convert` netlists the cells, draws and extracts the core and integrator 1, builds the Verilator library of the control logic, and runs `python3 -m ardenz.convert_bench --corner typical --trim --netlist build/cells/drawn.spice` in `build/convert/`. That netlist holds the macro's cells as sign-off simulates them, the core and integrator 1 from their extractions and every other cell from its schematic. The temperature it prints uses a trim taken from the core's operating point at 0 and 100 C, not from two conversions.

Add `--profile` to that command to see where a conversion spends its time. The bench then pauses the transient at 30, 55, 115 and 765 us, where the wake-up wait, the SAR steps, the fine periods and the power-down begin, and prints each stage's CPU seconds, matrix load seconds, time points and Newton iterations. The pauses fall on clock edges and the deck keeps the plain run's breakpoint spacing (a resumed transient would otherwise widen it to 25 ps and step over phase edges). Over the first 60 us the profiled deck wrote the same waveforms and counts as the plain one, and a whole profiled conversion at typical gave the same 135 decisions and X.

Other targets:

| target | what it does |
|---|---|
| `make layout` | draws integrator 1 and the core with `layout/integrator1.tcl` and `layout/core.tcl` in Magic, writes `build/layout/integrator1.gds` and `build/layout/core.gds`, and writes the core's extraction with selft=0 on its npn13G2 instances to `build/extracted-core/core.spice` |
| `make layout-picture` | renders `doc/integrator1_layout.png` and `doc/core_layout.png` from those GDS files with KLayout |
| `make crossed` | runs each block's shortest bench at the crossed corners and rewrites `doc/crossed.rst` (about 20 CPU-minutes, outside CI) |
| `make mismatch` | converts mismatch seeds 8, 24 and 26 at typical side by side in `build/mismatch/` and prints each seed's x_error against its own operating point (about 45 CPU-minutes each, outside CI) |
| `make datasheet` | rewrites `doc/datasheet.rst` and its plots from the sign-off outputs in `build/signoff/`; `make check` runs it after the sign-off |

## Repository

| folder | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, one block a file |
| `spice/` | `ardenz.spice`, the analog macro wired from the leaf cells, with estimated wire loads |
| `rtl/` | `ardenz_control.sv`, the conversion control, and `ardenz_cosim.v`, its vector wrapper for d_cosim |
| `model/` | `ardenz_model.sv`, the real-number model of the analog macro, and `ardenz_model_tb.sv`, which wires it to the control for the model bench |
| `benches/` | plain ngspice decks, one a bench |
| `ardenz/` | the back end (decimation, μ, trim), the modulator model, the command benches, the model's parameter benches and runner, and the datasheet script |
| `tests/` | pytest tests, with test inputs in `tests/cases/`, the logic's Icarus benches in `tests/logic/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `layout/` | the Magic Tcl scripts of integrator 1 and the core, their shared drawing helpers and their picture script |
| `doc/` | the datasheet and its plots, the design review table, the design failures, the crossed corners, hand conversions and the layout pictures |

## Conversion

One conversion takes 147 periods of the 200 kHz clock. The logic raises EN and holds CLKA low for five periods while the bias and core settle under a static DAC load. Each SAR step and the guard step take two periods, with integrator 1 reset in Φ1 and integrating once in Φ2 of both periods. The decision strobed at the end of the first period is read on the falling clock edge of the second. Then one reset period applies k_lo, 128 fine cycles run with the two-unit feedback group driven by the comparator through a latch that passes only in Φ1, and a last period reads the final decision.

Between conversions the macro is powered down. EN low clamps the bias and core, and PRE, which the logic holds high whenever CLKA is held low, closes the precharge switches of both integrators and clears every phase latch (RST1, RST2, the code, GUARD and FINE), so the DAC holds code zero through the wake-up wait whatever state those latches powered up in. In power-down every output, summing node and CMFB gate then sits on VCM or VBN, both clamped to VSS. Through the wake-up wait the bias lines come up, and each CMFB sense capacitor charges to VCM − VBN, its balance, so the integrators start the first SAR step at their common mode. PRE falls half a period before the first rising edge of CLKA.

The logic reads 135 decisions: five SAR decisions (MSB first), the guard decision and 129 fine decisions d0 to d128, where d0 is strobed at the end of the reset period. The back end computes

X = k_lo + 2·Σ (128 − j)·dj / 8385, for j = 0 to 127,

with k_lo = n when the guard decision is 1 and n − 1 when it is 0. The reset period integrates X − k_lo once without feedback, so the input carries the weight 1 + 2 + … + 129 = 8385 by the end of fine cycle 128, and d128 carries no weight. μ uses α = 8.76, which gives the smallest worst error after the two-point trim over the typical, slow and fast core tables of the swapped core (0.135 C, against 0.298 C at 9.16 and 0.491 C at 8.3). `python3 -m ardenz.model_bench --alpha-scan` prints that table from the model bench's sweep files.

## Bipolar pair swap

The kit draws each npn13G2's emitter area with a 10% (1σ) spread, which alone would spread X of a fixed pair by about 8% at −40 C. The core therefore swaps the currents of its two transistors, QA and QB, at every phase, so that each ΔVbe that the DAC samples comes from one transistor at both currents.

| state | SWAP | when | single source feeds | five sources feed | VBEL | VBEH |
|---|---|---|---|---|---|---|
| A | low | Φ1 | QA | QB | QA | QB |
| B | high | Φ2, and while CLKA is held low | QB | QA | QB | QA |

SWAP comes from a latch in the phase generator that PH2 sets and PH1 clears, so it moves only while every DAC plate floats and rests high in power-down. Each of the six unit sources is steered at its cascode drain by a PMOS pair whose gates switch make-before-break, so no cascode drops out. VBEL and VBEH reach the transistors through sense switches that open before the steering moves and close after it, and carry only the DAC's charge. Each transistor's own node carries 0.2 pF, which keeps its ΔVbe swing at each swap slow enough for the simulator.

The + half's ΔVbe units move from VBEL in Φ1 to VBEH in Φ2 (QA at I, then QA at 5I), and the − half's from VBEH to VBEL (QB at 5I, then QB at I). Every period, coarse steps included, therefore integrates Cs·[(VBE_A + VBE_B) − k·(ΔVbe_A + ΔVbe_B)], and the logic, the coarse steps and the decimation are unchanged. X of the core's operating point is (VBE_A + VBE_B)/(ΔVbe_A + ΔVbe_B), from two DC operating points with SWAP low and high, wherever a bench prints it.

With nominal devices QA and QB are equal, so X at a corner cannot show a pair that never swaps. The convert and swap benches therefore print swap_swing, the step of QA's own node NA from the end of Φ1 to the end of Φ2 divided by VBEH − VBEL averaged over both phase ends. It is near 1 when the pair swaps and near 0 when it does not. The nodes are read just before the edge sequence that closes each phase, 10 ns before PH1 or PH2 falls in one fine period of the conversion (the period whose phase gaps are timed), and 1 ns before the clock edge that ends each long phase in the swap bench. NA is a labelled net of the core, so the probe holds for its extraction.

The core's unit sources carry 2 uA each, twice the bias cell's unit. In Φ2 the − half's ΔVbe units dump their charge onto VBEL, which then carries about 7 pF, and at 1 uA the diode did not bring VBEL back within 0.7 uV by the sampling instant at the slow corner (`doc/failures.rst`).

## Interfaces of the macro

| port | supply | direction | function |
|---|---|---|---|
| EN | VDDD | in | enables the bias and core; low powers the macro down |
| CLKA | VDDD | in | analog clock, high in Φ1; held low outside a conversion |
| RST1, RST2 | VDDD | in | reset integrator 1 and 2 in Φ1 |
| CODE4 to CODE0 | VDDD | in | DAC code k |
| GUARD | VDDD | in | adds the half-unit guard capacitor |
| FINE | VDDD | in | enables the feedback group |
| PRE | VDDD | in | precharges both integrators (outputs and summing nodes on VCM, CMFB gates on VBN) and clears the latched controls; high whenever CLKA is held low |
| DOUT | VDDD | out | the comparator's decision, held until the next strobe |
| VDDA, VDDD, VSS | | | analog supply, logic supply, common ground |

## Control logic

`rtl/ardenz_control.sv` sequences a conversion from a 200 kHz clock, reads each decision on the falling clock edge, and decimates the fine decisions itself. It puts out the word k_lo and fine_sum = Σ (128 − j)·dj for j = 0 to 127, so that X = k_lo + 2·fine_sum/8385. The sum is formed as a running sum of the count of ones, which gives dj its weight 128 − j without a multiplier. The word is cleared when a conversion starts and held after it ends. The back end reads either the word (`ardenz.backend.word_ratio`) or the decision record (`ardenz.backend.ratio`), and `tests/test_word.py` runs the control in Icarus on the same records and finds both bit-exact.

| port | direction | function |
|---|---|---|
| clk | in | 200 kHz conversion clock |
| rst_n | in | asynchronous reset, active low; aborts a conversion and powers the macro down |
| start | in | high at a rising clock edge while idle begins a conversion; ignored while busy |
| dout | in | DOUT of the macro |
| en, clka, rst1, rst2, code[4:0], guard, fine, pre | out | to the macro's ports of the same names |
| busy | out | high from start until the conversion ends |
| k_lo[4:0], fine_sum[13:0] | out | the result word |
| dbit, dtag | out | each decision read, and a tag that toggles with each read |

## Real-number model

`model/ardenz_model.sv` is a real-number model of the analog macro, driven by the same control as the transistors. The core gives VBE and ΔVbe of QA and QB from a table at the corner, and each period integrates (VBE_A + VBE_B) − k·(ΔVbe_A + ΔVbe_B), with the + half's units on ΔVbe_A and the − half's on ΔVbe_B. The DAC units carry their measured ratios. Integrator 1 has finite gain, a leak, an offset, a reset residue and a swing limit, integrator 2 the same with its measured a2, and the comparator an offset on y1 + y2. The model's decisions go through the same back end as the transistors'.

`ardenz/parameters.py` measures every parameter at the corner (or mismatch sample) from block benches in 107 to 169 CPU-seconds (CI run on commit 8c87844, corners and 30 seeds), 75 to 114 of them in the fine cycles: QA and QB at I and 5I over −40 to 125 C in 5 C steps (one deck, SWAP low and then high), the DAC's charge per unit through its own switches, both OTAs' gain and swing, the comparator's threshold, and eight fine cycles of the DAC, both integrators, the comparator and the macro's phase generator with the pair swapping. The fine cycles run with every feedback decision forced, at k_lo with the feedback group off and on, so the fit of integrator 1's gain per period, leak and offset needs no balance of the loop. That offset carries what moves the fine loop's balance away from the core's operating point. Here it is mostly the load of the comparator's and integrator 2's input switches on y1 between PH2 falling and PH2D opening Cint1, which the OTA cannot restore in that time. `doc/failures.rst` records how that was found, and that the bench does not find the whole shift at the slow corner. A core beyond the SAR's last code converts as the macro would, with the SAR at code 31 and the fine loop overloaded, and the model bench prints its error. Every parameter deck expands the bias, the core, the comparator, the DAC halves, both integrators and the phase generator in that order, idle where a deck does not use them, so that the figures of one mismatch sample describe one die. A parameter that no bench measures is named as an assumption in the model (the summing-node capacitance over Cint1, 17.5, and the phase-edge delay).

Run the model bench by hand at one corner, or at a mismatch sample:

```
python3 -m ardenz.model_bench --corner typical
python3 -m ardenz.model_bench --corner typical --seed 3
```

## Layout

Integrator 1 and the bipolar core are drawn by Magic Tcl scripts (`layout/integrator1.tcl`, `layout/core.tcl`) that share their drawing helpers (`layout/procs.tcl`). Each is extracted with capacitance only and replaces its schematic in every macro bench. The other blocks are still simulated from their schematics, with the estimated wire loads of `spice/ardenz.spice` outside the drawn blocks.

![Bipolar core layout](doc/core_layout.png)

The core is 175 × 75 um (13,125 um² and 400 fF of extracted wiring in the CI run on 01596db). Its placement follows from what the trim cannot take out.

| group | placement | reason |
|---|---|---|
| unit sources and cascodes | one row, each cascode above its source, in the order dummy, F1, F2, U, F3, F4, F5, D, dummy | the single source U lies 0.6 pitch from the centroid of the five, so a linear gradient barely moves the 1:5 ratio that sets ΔVbe |
| steering pairs | above each cascode drain, the A and B devices mirrored about a well tap on that drain, each pair in its own well (its bodies sit on the drain) | NA and NB see equal parasitics, so both states see one load |
| npn13G2 row | dummy, QA, QB (mirrored), QD, dummy, taken from the PDK's own npn13G2 cell, emitters on one wide Metal2 strap | QA and QB share their gradient, and no DAC current flows in their ground return |
| sense switches, clamps and SWAP drivers | between the npn13G2 row and the capacitors | short VBEL and VBEH lines |
| CDL, CDH, CDD, CNA, CNB | cap_cmim in two columns to the right | decoupling of the outputs and of each transistor's own node |

The pins sit on the bottom edge in the order of the macro's wiring (VDDA, VSS, EN, SWAP, VBP, VBPC, VBEL, VBEH, VDUM). NA and NB are labelled, so benches probe them on the extraction as `xcore.na` and `xcore.nb`.

Magic extracts each npn13G2 with its emitter size alone, which would leave the PDK's default selft=1 in the extraction while the schematic runs selft=0. `make layout` therefore copies signoff's extraction of the core to `build/extracted-core/core.spice` with selft=0 on each npn13G2 line (`ardenz/extracted.py`), and both configurations that simulate the core name that copy as its extracted netlist.

![Integrator 1 layout](doc/integrator1_layout.png)

## Sign-off

`signoff/ardenz.toml` (kind models) holds every row of `signoff/ardenz.limits.toml`, a copy of the locked limits, and the project's own rows for the phase gaps, the coarse-decision offset, the swap settling, the swap swing and the share of the temperature error left for mismatch. The leaf cells are its cells, and the benches include `spice/ardenz.spice` where they need the whole macro. Integrator 1 and the core have their layout keys there, so every bench that holds them simulates their extracted layouts. `signoff/integrator1.toml` (kind analog) holds the drawn integrator 1 to zero DRC errors and an LVS match, and runs the offset row on its extraction. `signoff/core.toml` (kind analog) does the same for the drawn core, and runs vbe_settling_enable on the bias and core alone at both temperature ends of every corner and the core's trimmed error over mismatch (core_mismatch) on its extraction. `signoff/pending` lists every row that is not met yet and every part of the specification that is not built yet, and CI prints it.

The benches are:

| bench | what it runs |
|---|---|
| convert | the whole macro and the control logic (Verilator through d_cosim, outputs through kit buffers) from power-down through one conversion, then the back end, the phase gaps and the swap swing of one fine period; it fails if the core at the end of the wake-up wait is more than 0.5 mV from its operating point in state B |
| swap | bias, core, both DAC halves at their heaviest code and the phase generator from a supply ramp, 20 periods and then one 30 us period; VBEL and VBEH at every sampling instant against their values at the end of the long phases, and the swap swing of the long period |
| core_mismatch (`signoff/core.toml`) | bias and core at their DC operating points in both states at 0, 100, −40 and 125 C (reltol 1e-6), then `ardenz.core_error`: μ with the back end's α, the two-point trim at 0 and 100 C and the worst error at −40 and 125 C, 30 mismatch samples |
| wakeup | the whole macro from EN with VDDA steady, its inputs from kit buffers at their idle levels; before EN, one clock pulse with PRE low writes the code latches at one in one run and at zero in the other, and the worse run gives the figures |
| wakeup (`signoff/core.toml`, `benches/core_wakeup.sp`) | bias and core from EN with a static DAC load, for the core's own vbe_settling_enable |
| powerup | bias and core with their static DAC load, from the end of a 100 us supply ramp |
| standby | the whole macro powered down with the bench clock running |
| offset | integrator 1 with its DAC load and the bias cell, zero input, 30 mismatch samples |
| int1_loop, int2_loop | loop gain of each integrator in both phases and of each CMFB loop, biased by the bias cell |
| noise | charge frozen on the summing nodes at the end of Φ1 and Φ2, from .noise with the core and bias lines, scaled to one conversion (an estimate) |
| coarse_offset | the comparator's input offset and what y1 and y2 carry out of reset, 30 mismatch samples |
| model | the model's block parameters at the corner or mismatch sample, then the model from −40 to 125 C with the two-point and one-point trims; over 30 mismatch samples it also holds mismatch_budget (±0.5 C) |
| logic | the control around the ideal real-number model in Icarus, 173 conversions checked against the X that the model was given |
| reset, flow | the control's reset test in Icarus, and the control through the stock OpenROAD flow timed at the slow and fast cell corners |

The planted faults are patches that sign-off applies to a copy of the project:

| fault | slip | caught by |
|---|---|---|
| `bias_startup_gate` | the bias cell's start-up kick transistor has its gate on VSS instead of the sense node | bias_settling_ramp, through the short powerup deck |
| `core_qb_node` | QB's collector and base are wired to NA instead of NB in the core's layout | LVS of `signoff/core.toml` |
| `core_source_ratio` | two of the five steered cascodes (MPCF4, MPCF5) drain into VDUM in the core's schematic and layout alike, so the core runs at 3:1 and X (about 34 at −40 C) leaves the SAR range at the cold end | trimmed_error, through the model bench, at every corner |
| `core_swap_pin` | the gates that SWAP drives inside the core are tied to VDDA, its power-down level, in the core's schematic and layout alike, so the pair never swaps | core_mismatch of `signoff/core.toml`, over 30 mismatch samples |
| `dac_unit_plate` | the bottom plate of the one-unit DAC group is wired to VDUM, so the group moves no charge and X reads one high wherever k_lo is odd | trimmed_error, through the model bench, at every corner |
| `integrator1_pair_drain` | the inner INP finger of integrator 1's input pair has its drain on the wrong half | LVS of `signoff/integrator1.toml` |
| `logic_dtag_reset` | the decision tag is left out of the asynchronous reset | logic_reset |
| `logic_fine_weight` | the fine sum adds the count of ones from before each decision, so dj weighs 127 − j | logic_bench |

A slip in a drawn block's design goes into its schematic and its layout script alike, so that LVS still matches and the slip reaches the extraction that the benches simulate. Sign-off judges each planted fault on one job, so every fault aims at a short bench. A fault on the core's build remakes the netlists, both layouts and the core's extraction (`make cells layout`). The layout faults remake the GDS alone, because `signoff extract` writes no netlist for a layout that does not match.

`make check` runs every configuration at once, each into its own log in `build/signoff-logs/`, because the macro's spec check keeps only three cores busy while its conversions run. It prints each log and its time when all have ended, and `.ci/run` then prints the time of each configuration and of its spec and faults stages.

Benches outside sign-off, run by hand: `benches/coreload.sp` (VBEL at the sampling instant after 16 units and the Vbe unit join), `benches/timing.sp` (phase edges and control latches) and `benches/comparator.sp` (delay, decision and offset). `make crossed` runs the short benches at corners that cross process, supply and temperature, and `doc/crossed.rst` records what they gave. `doc/conversions.rst` records whole conversions run by hand at 0 C, 100 C and a crossed corner.
