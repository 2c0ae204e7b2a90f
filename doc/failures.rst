Design failures
===============

Each entry is a failure met while the design was built, with its cause and the
fix that the design now carries.

Slow transient through the logic bridges
----------------------------------------

The first conversion deck, with only the logic, its bridges and the kit's
buffers, took 59 CPU-seconds for 750 us. The 50 ns print step capped every
time step, and each digital event added a breakpoint. The step cap is now
500 ns and the analog edges set the step, which took the same deck to 46
CPU-seconds. The device evaluations of the sg13_lv buffers dominate what is
left. With every block in place, one conversion takes 21 to 22 CPU-minutes at
each corner, over the 10-minute budget of the plan, because each period needs
about 500 time points through its phase edges and each point costs about
3 ms of PSP evaluations. CI still ends in about 23 minutes on 8 cores, because the three corners run side by side. This is listed as open.

No operating point with the macro powered down
----------------------------------------------

The conversion deck could not find its operating point. With EN low, the
switched-capacitor CMFB nodes and the integrator summing nodes are reached only
through capacitors and off switches, and the npn13G2 of the VCM generator sits
at zero current, where the model's temperature limiting received NaN. A global
``rshunt`` solved the operating point but then stalled the npn13G2 devices when
they turned on. The bias now clamps VCM to VSS in power-down (MKCM), and the
conversion and standby decks start with the macro enabled: bench switches hold
EN high and each CMFB and summing node at its charge balance for the operating
point, then let go. The enabled macro's operating point still failed to
converge at the default tolerance, so the convert bench first finds it at
``reltol=1e-4`` and passes every node voltage to the conversion as
``.nodeset``. That deck has since been replaced by one that starts from power-down
(below, "Conversion from power-down without an operating point").

npn13G2 turn-on stalls the transient
------------------------------------

When EN rose from power-down, ngspice stopped with "timestep too small" on
QCM or QL, again from NaN in the model's temperature limiting. The same stall
came back at period boundaries when the DAC switched onto the core at the
default tolerances. Setting ``selft=0`` on the npn13G2 instances did not help,
because the thermal node is then left with no conductance and the operating
point fails. The conversion deck now hands EN to the logic while the macro is
still enabled, so the core never turns on from zero current in that deck. The
wakeup and powerup benches still start the core from power-down, at
``reltol=1e-4`` with a 20 ns step cap. The core's outputs also carry
decoupling now (below), which keeps the npn13G2 devices out of the deep dips
that the DAC caused. Later the conversion deck, which needs no operating point, ran the core
with ``selft=0`` (below).

Vbe unit charge dipping VBEL
----------------------------

``benches/coreload.sp`` showed VBEL dipping by 487 mV at the slow corner when
the Vbe unit and 16 units joined in Φ1, because the Vbe unit takes about
110 fC from VBEL and the node had only its wiring and the diode. VBEL recovered
before the sampling instant, but the dip turned QL nearly off every period. The
core now holds VBEL and VBEH with 2 pF and VDUM with 1 pF of cap_cmim, and the
dip is 39 mV. Both settling rows still hold with at most 7.8 us at the slow
corner, −40 C.

npn13G2 in the VCM generator
----------------------------

The diode-connected npn13G2 that gave VCM its CTAT part was the device named
in most of the stalls above. It sat behind a 1 MOhm rhigh with almost no
capacitance of its own. It is now a long sg13_hv_nmos diode (0.5/8 um) under a
shorter rhigh, and VCM runs from 1.06 V (slow, −40 C) to 1.41 V (fast, 125 C)
in the bias bench's operating points, against 1.16 to 1.39 V before.

Comparator kickback into Cint1
------------------------------

The first whole conversion at typical read X 0.069 low. Its fine decisions
repeated 1000 for all 129 cycles. The StrongARM's input pairs (200 um² each)
kicked the integrator outputs by 200 mV common mode and by up to 40 % of y1
differentially when STROBE rose, and PH2D opened Cint1 about 4 ns later, before
integrator 1 had recovered. Cint1 kept a state that depended on the decision.
The comparator now holds its inputs on its own gates through switches that open
when PH2 falls, before STROBE rises, so the kick no longer reaches the
integrators. y1 at PH2D falling is now within 0.8 % of its settled value.

Phase gaps shorter in the macro than in the timing bench
--------------------------------------------------------

The phase generator's gaps come from the loads on its outputs. The timing
bench loaded PH1D and PH2D with 2 pF each, several times the real switch
gates, and showed at least 23.8 ns between edges. In the macro at typical the
gaps are 7.6 ns (PH2 to STROBE), 3.6 ns (STROBE to PH2D) and 6.4 ns (PH2D to
PH1). The order still holds, because each edge is gated by the one before it,
but the 20 ns rule is not met. This is listed as open.

VCM and VBN kicked by the CMFB refresh
--------------------------------------

Each integrator's switched-capacitor CMFB connects its reference capacitors to
VCM and VBN every phase. Both lines are high-impedance (VCM is a diode and a
1 MOhm rhigh, VBN a diode-connected unit), so each switching event moved them
and upset the OTA tails. The bias now holds each line with a 2 pF cap_cmim.

Comparator latch state leaking into the next decision
-----------------------------------------------------

With the SR latch fed straight from the StrongARM outputs, the latch's state
loaded the two sides unequally and biased the next decision by about 10 mV.
An inverter on each side now buffers the StrongARM outputs, and the latch is
built from NOR gates.

A bias that never starts passed the settling rows
-------------------------------------------------

The wakeup and powerup benches took the final value from the last point of the
run and timed the last excursion from it. A bias that never started sat at
zero from the beginning and read as settled at once. Both benches now report
the whole window as the settling time when the unit current ends below 0.2 uA
or VBEL below 0.3 V. The planted fault ``bias_startup_gate`` (the start-up kick
gated by VSS) is caught through the bias settling row.

Noise bench without an operating point at the slow corner
---------------------------------------------------------

After VCM moved to a MOS diode, the noise bench's operating point failed at
the slow corner and the stretch row was not measured. The bench now runs at
``reltol=1e-4``. Sign-off still notes that the wakeup and noise operating
points converge only through ngspice's transient fallback.

Conversion from power-down without an operating point
-----------------------------------------------------

The convert deck now starts with the macro powered down, and its operating
point failed at every corner: with EN low the core diodes sit at zero current
and the npn13G2 model's temperature limiting received NaN in gmin and source
stepping and in the transient fallback. The deck now ramps VDDA up from zero
and runs the transient with ``uic``, so no operating point is needed.

That deck still stopped with "timestep too small" on a core diode, at phase
edges and in the ramp, and where it stopped moved with every change to the
circuit. Four fixes were tried in turn:

- A ramp cut into 40 pieces: the fast corner still stopped at 0.43 us.
- A junction gmin of 1e-11 S: three corners ran through, but with the new
  phase generator and comparator all three stopped on QD within the first
  coarse periods, each with NaN in the VBIC self-heating branch.
- ``selft=0`` on QL, QH and QD: the NaN went, but the slow and fast corners
  still stopped on QL at 60.0 and 77.6 us.
- Both together: the slow corner ran past its failing edge; ``itl4=100`` and
  ``rshunt=1e12`` did not.

The core's diodes now have ``selft=0`` and the conversion and the core's
operating-point deck run at gmin 1e-11 S. The self-heating had put QH about
0.03 K above QL, which moved X by about 0.014, and the gmin moves X_op by
about 0.0004. The conversion and the operating point that it is compared with
share both.

Self-timed phase generator and the conversion transient
-------------------------------------------------------

The phase gaps in the macro were 3.6 to 7.6 ns, set by how fast each gate
drove its line. A phase generator was built in which every edge starts from
the line before it, sensed after its driver, through a long-channel delay
stage with a small capacitor. Its gaps were 36 to 44 ns at every locked
corner in the macro and its longest sequence 148 to 169 ns. With it the
conversion stopped with "timestep too small" on the core's diodes at the
phase edges, at every corner (55.1 to 265 us into the run), with and without
the fixes for the core listed above. Output drivers with 2 um channels, which
slowed its 0.2 to 1.7 ns edges, carried the fast corner past its failing edge,
but the typical corner at 0 C then stopped in the supply ramp. The old
generator is kept, and the 20 ns gap row stays open.

Comparator offset and the coarse-decision budget
------------------------------------------------

A 30-seed bench of the comparator found 3.60 mV worst at typical against its
3 mV share. Its input pairs (σ 0.86 mV) and latch NMOS (σ 0.71 mV) dominate.
Input pairs of 400 um² and latch NMOS of 32 um² gave 2.40 mV worst, with a
delay of 10.2 to 12.0 ns. The wider pairs load y1 and y2 with 0.47 pF, and
the conversion with that comparator stopped in the supply ramp at typical.
Where such a stop falls moves with small changes to the circuit (the old
comparator with self-heating on stopped there too), but only the 200 um²
comparator has run a whole conversion at all three corners with the drawn
integrator, so it is kept and the row stays open. The sum with what y1
and y2 carry out of reset is 10.3 mV worst against 5 mV in either case,
because neither integrator's reset stores its OTA's offset.

A third comparator, with input pairs of 300 um² and latch NMOS of 32 um², is
the one in the design now. Its offset is 2.57 mV worst of the 30 seeds at
typical, and it completed whole conversions at typical, slow and fast
(x_error −0.00638, −0.00495 and −0.00737) with every other row of the
macro still met. The sum with y1 and y2 out of reset is 10.9 mV worst, so
the coarse-decision row stays open.

Looser time-step control
------------------------

A profile of the first 175 us of a conversion at typical (power-down,
wake-up, the coarse steps and 11 fine periods) gave 13,517 accepted and 5,056
rejected time points and 69,028 Newton iterations. Device loading took 82% of
the analysis time. A fine period needs about 480 time points, about 200 of
them in the 60 ns after each clock edge and about 25 in the rest of the
period. Raising ``trtol`` to 20 or 50 changed nothing, because ngspice lowers
trtol to 1 for every circuit with XSPICE devices (its log says "Reducing trtol
to 1 for xspice 'A' devices"). The control variable ``xtrtol`` overrides that,
and every try stopped on the npn13G2 when EN rose or in the first SAR step:
``xtrtol=7`` at 30.3 us, ``xtrtol=3`` at 67.6 us and ``xtrtol=2`` at the fast
corner at 30.3 us, and ``xtrtol=7`` again at 30.3 us once the core ran without
self-heating. The conversion keeps the XSPICE setting, and its CPU time stays
over the plan's 10 minutes.

Operating points of the noise, offset and coarse-offset benches
---------------------------------------------------------------

Fed from the bias cell, the noise bench's operating point failed at the slow
corner and one of 30 offset samples at the slow corner failed its operating
point. These benches run with ``rshunt=1e12``, a 1 TOhm shunt on every node,
which gives the CMFB and switch nodes that the operating point reaches only
through capacitors a DC path. Its noise current is below 1e-16 A/√Hz.

Integrator 1 layout
-------------------

Three things failed while integrator 1 was drawn. LVS split FP in two,
because the tab from Cint1's bottom plate started 0.1 um short of the plate's
edge; the tab now starts inside the plate. KLayout's DRC flagged MIM.e, since
the TopMetal1 strip that leaves between the Cint1 units ran 0.2 um from the
MIM where 0.6 um is required; the gap between units grew from 2.2 to 3.0 um
and the strip is 1.7 um wide. Listing the bias cell in
``signoff/integrator1.toml`` as a cell with no layout made sign-off judge the
offset row on the schematic, so the bias cell enters the offset bench as part
of the bench, from its schematic netlist, and integrator 1 is still simulated
from its extraction.


Model offset with the wrong sign
--------------------------------

The first model added integrator 1's measured offset to the DAC input, while
the parameter bench defines it as the input that leaves no drift. The model
then read X 0.0076 high at the fast corner, where the transistors read it
0.0076 low. The model now subtracts both integrators' offsets, as the
parameter bench defines them, and a test moves X by a known offset in the
right direction.

What the fine-loop bench sees of the conversion's X shift
---------------------------------------------------------

With the previous comparator (input pairs of 200 um²) the transistors read
X below the core's operating point by 0.0066, 0.0064 and 0.0076 (typical,
slow, fast). The parameter bench runs bias, core, both DAC halves, both
integrators, the comparator and the macro's phase generator for eight fine
cycles. In runs by hand it found the shift at typical (−0.0060) and fast
(−0.0078), and it puts it into integrator 1's offset. Runs of the same
bench at typical with parts left out showed where it comes from. Integrator
1 with the DAC and the core alone balances within 0.0003 of the operating point.
Adding the comparator moves it by −0.0048, and integrator 2 by another
−0.0008. Their input switches load y1 between PH2 falling and PH2D opening
Cint1, and the OTA cannot restore y1 in that time. The macro's own phase
generator in place of ideal phases adds about −0.0025. At the slow corner
the bench gave only −0.0017, while the slow conversion deck, fitted over
36 fine cycles, balances at −0.0061. Matching the phase timing, driving
the controls through the level shifters and phase latches, and feeding
the comparator's second pair did not close that gap. With the wider
comparator that the design now carries, the bench gives +0.0003 at slow
against the transistors' −0.0050 (CI run on commit c026723), so the
model's X differs from the transistors' by +0.0053 there, inside the 0.01
of model_agreement. The cause at slow is not found.

Planted core-ratio fault that ends as an error
----------------------------------------------

The first planted circuit fault for the model, ``core_source_ratio``, sets
the core's current ratio to 3 so that X leaves the SAR range at the cold
end. By hand it moved the trimmed error to 4.72 C at typical and 5.09 C at
fast. In the CI run on commit 59bcb13 it was not counted as caught: at the
slow corner, whose own temperature is −40 C, X is 33.4, the parameter
bench's fine cycles never change decision, and the model bench exits
without a figure, which sign-off reads as an error. The fault stays in and
is listed as a miss. A second fault, ``dac_unit_plate``, leaves the one-unit
DAC group on VDUM, which every corner's bench can still measure, and moves
the trimmed error to −11.4, 23.6 and 23.5 C (typical, slow, fast) in runs
by hand. The model's runner now takes a DAC group ratio from 0 to 2, so
that a dead group is modelled rather than refused.

Split value lines from the parameter benches
--------------------------------------------

The first sign-off runs of the model bench could not read some values,
because ngspice's note on dynamic gmin stepping, written to stderr, landed
inside a printed value line when both streams shared one pipe. ngspice's
stderr is now kept apart and appended after its stdout.

Parameter bench set-up
----------------------

Several first cuts of the parameter benches failed before they gave
figures. The loop bench's operating point failed with the phase latches
and phase 1 closed at the first point, so it now starts in phase 2 with the
integrators precharged, as the macro wakes up. An open second-order loop
gave only ones at the fast corner and left the fit without data, so the
comparator's second pair sits at VCM and the loop runs first order. Five
cycles could not separate the leak from the drift (0.018 against 0.008 at
slow with twelve), so the bench runs eight. The DAC's charge meters sat
at 40 V because ``rshunt`` leaked through the capacitor model's nodes, so
that bench runs without it. The OTA sweep had positive feedback, because
both OTAs invert, and now drives the inverting input. A measured leak of
−0.0034 in one mismatch sample was first refused by the model's runner,
which now takes a small negative leak as a gain above one per period.

Decimator in the logic bench
----------------------------

The first self-checking bench counted the conversion's periods one short,
and Icarus's ``$isunknown`` gave wrong results on a concatenation inside a
task. The count was corrected, so the bench now expects 147 periods, and it
tests for unknown bits by an XOR reduction.


Swapped core on the short deck
------------------------------

Before the swap went into the macro, the swapped core ran on a short deck
(``benches/swap.sp``: bias, core, both DAC halves at their heaviest code and
the macro's phase generator, 20 periods). The first deck started from an
operating point with EN low. It ran at typical and fast, but at the slow
corner the operating point failed and the transient fallback stopped with
"timestep too small" on the core's steering gate GA. The deck now ramps VDDA
from zero with ``uic``, as the conversion does, and it ran to its end at all
three corners on the first try. Each transistor's own node carries 0.2 pF
and the steering gates rise in about 15 ns, and no stop was seen there.

Sampling instant of the swap-settling bench
-------------------------------------------

The first swap-settling figure took VBEL and VBEH where PH1D and PH2D cross
mid-supply. The gate edges of 35 plate switches kick VBEL by up to 4.5 mV
there, and the crossing time that ngspice substitutes into a ``meas`` is
rounded to six digits, so above 100 us it moved by up to 0.5 ns and the
figure jumped from one period to the next by 0.5 mV. The bench now reads
both lines 1 ns before the clock edge that starts each closing sequence,
against the same instant at the end of a 30 us phase, while every plate is
still connected.

VBEL settling after the DAC's charge at the slow corner
-------------------------------------------------------

With 1 uA unit sources, VBEL sat 6.7 uV above its settled value at every
sampling instant at the slow corner, against the 0.7 uV of the swap_settling
row (0.2 uV at typical, 0 at fast). In Φ2 the − half's ΔVbe units move from
VBEH to VBEL and dump their charge there, so VBEL carries its 2 pF decoupling
and about 5 pF of DAC units behind the diode's 36 kΩ at 0.55 uA, and it
recovers with τ ≈ 0.3 us. The core's unit sources now carry twice the bias
cell's unit (8 um wide) and the sense switches are 2 um wide. The short deck
then gave 0.1 uV at slow and 0 at typical and fast, for 7 uA more supply
current.

SWAP falling on top of PH1
--------------------------

The timing bench found SWAP falling 0.2 to 1.4 ns after PH1 rises at the
nine corners it covers, and without the core's gate load SWAP fell before
PH1 at ff_cold. The phase-edge check would then stop the convert bench. The
latch's pull-down on SWAP is now weak (0.5/4 um), so SWAP falls midway
between PH1 and PH1D.

Conversion stopped in the supply ramp at the slow corner
--------------------------------------------------------

With the 2 uA core the slow-corner conversion stopped at 1.31 us, in the
VDDA ramp, with "timestep too small" on QA, as seed 26 of the fixed pair had
stopped on QL. The conversion and the core's operating-point deck now both
run with ``rshunt=1e12`` beside ``gmin=1e-11``, at every corner.

The model's shift at the slow corner, one more attempt
------------------------------------------------------

The model still reads X about 0.005 above the transistors at the slow corner
(+0.00525 with the swapped core, against +0.00048 at typical and 0 at fast).
One mechanism was tried. The fine-cycle bench starts from a DC operating
point, while the conversion's fine cycles follow five wake-up periods and
twelve coarse periods, so integrator 1's common mode or the core might still
be settling when the bench's eight cycles run. Five extra reset periods
before the fine cycles moved the bench's shift from +0.0057 to +0.0062, and
y1's common mode settles within six periods. Forty forced cycles gave
−0.0017 over cycles 1 to 8 and −0.0020 over cycles 9 to 40 (at gmin 1e-10,
which that run needed past an npn13G2 stall, and which alone moves the slow
shift by about −0.002). The bias and the core from enable with a static
load, over a whole conversion at slow and typical, stayed within 4 uV of
their operating point from 4.3 periods on. These effects move the shift by
at most 0.0005, so they are not the cause, and nothing new is carried into
the model. Two leads are left. Holding SWAP static cut the bench's slow
shift from +0.0057 to +0.0037 on the 1 uA core, and in the slow conversion
VBEL sat 0.224 mV below its operating point at the end of the wake-up wait
while VBEH sat only 0.042 mV below, which points at a load on VBEL rather
than at a bias tail.

Parameter benches with the swapped core
---------------------------------------

With the pair swapping, the fine-cycle deck stopped with "timestep too
small" on QA at a Φ1 edge in trial runs at 67.5 us (reltol 1e-3) and
137.5 us (reltol 3e-4). The standard nine-period deck passed every run at
the corners and at the five seeds tried. gmin 1e-10 got the longer decks
through but moves the figures, so it is not used.

Conversion stopped in the supply ramp in CI at the fast corner
--------------------------------------------------------------

The first CI run of the swapped core (commit ab6c528) converted at typical
and slow, but at the fast corner, with the extracted integrator 1, ngspice
stopped with "timestep too small" on QD at 0.73 us of the 4 us VDDA ramp,
where the diodes pass from no current to their first picoamperes. The same
deck had converted by hand with the schematic integrator 1. Mismatch seed
24 stopped the same way on QA at 0.763 us. Where such a stop falls moves
with the time steps, so a shortened deck only reproduces it when it keeps
the whole run's stop time and ends on ``stop when``. Run that way over the
first 60 us, ramps of 3 and 6 us and ``rshunt=1e11`` took all three CI
decks and seeds 8, 24 and 26 through the wake-up, and 80 ramp pieces stopped
seed 26 at 55 us. The convert and standby decks now ramp VDDA over 6 us,
which leaves the circuit and its settled state as they were. The crossing
ss_cold_3v6 still stops as EN rises, at 30.45 us with the 6 us ramp and at
30.79 us with 3 us.

Parameter bench stopped at one mismatch sample in ten
-----------------------------------------------------

The same CI run lost mismatch samples 9, 17 and 18 of the model bench, and
runs by hand lost seeds 10, 12, 15 and 29: the fine-cycle deck stopped with
"timestep too small" on QA at a phase edge, at reltol 1e-3. At reltol 1e-4
each of those seven runs went through, and the typical, slow and fast
corners and all 30 seeds then ran (``python3 -m ardenz.model_bench`` by
hand), at 147 CPU-seconds a run on average against 87.

Repeated time stamp in the phase file
-------------------------------------

The conversion at typical, 0 C ran to its end, but the convert bench then
stopped, because its phases file held one time stamp twice (at 692.5 us) and
the phase-edge reader refused any time that did not increase. ngspice writes
two points closer together than wrdata's digits at some breakpoints. The
reader now drops a repeated time stamp and still fails on time that runs
backwards, and tests cover both.

Planted-fault run out of time
-----------------------------

The first CI run of the final swapped-core landing (commit 0a746e9) ended
its spec check open, on the pending rows alone, but failed the faults
check: the run that plants core_swap_pin had not finished after 60
minutes. Sign-off judges a planted fault on one job, so the 30 mismatch
samples of the model bench run one after another, at 107 to 169
CPU-seconds each in the CI run on commit 8c87844, 54 to 85 minutes in all.
About two thirds of each run is the fine-cycle deck, which spent 4,700 of its
5,900 time points at typical, seed 1, in the edge sequences at the ends of
the phases. A cheaper deck was tried: Newton's tolerance kept at reltol
1e-4, the time step following trtol=50, and a 100 ns step cap between edges
instead of 50 ns. It took about 60 CPU-seconds instead of 106, y1 at the
end of each period moved by at most 10 uV, and the corners' trimmed errors
by at most 0.002 C, but seeds 11 and 15 of the 30 then stopped with
"timestep too small" on QA at a phase edge, so the deck stays as it was.
The sign-off configuration then set patience = 2, which gave a fault run
120 minutes; in the CI run on commit 8c87844 the faults check took 53
minutes. That fault now patches the core's schematic and layout alike and
is caught by the core's own mismatch row (``benches/core_mismatch.sp``, 30
samples of a DC deck in ``signoff/core.toml``), so no planted fault reruns
the model bench over the mismatch samples, and patience is gone.

ngspice's VBIC convergence test compares each linearised branch current of
the transistor (the epi-layer and substrate currents among them) with the
one computed, within reltol times the current plus abstol. With abstol
raised from 1e-12 to 1e-10 at reltol 1e-3, seven of the eight seeds that
had stopped went through, at about 60 CPU-seconds each, and seed 11 still
stopped on QA at 32.5 us, 20 ns after a rising clock edge, where SWAP
falls. In seed 17's stop at reltol 1e-3 (2.52 us, the same place in the
period) QA's node moved smoothly up to the stop, so the stop is numerical,
and where it falls moves with every tolerance tried (runs by hand at
typical on the fine-cycle deck).

Core layout
-----------

The first cut of ``layout/core.tcl`` failed DRC in three places. The
cap_cmim units of column two were stacked with their Metal5 plates touching,
which left their TopMetal1 plates 1.6 um apart against the 1.64 um of TM1.b,
so every stacked plate now keeps 0.6 um from the next. The driver PMOS well
broke NW.e1, because its edge was set 0.7 um from the centre of each end tap,
which left 0.4 um beyond the tap's diffusion against 0.62 um, and LU.a,
because the P+ diffusion of MPW2, 8 um long, lay more than 20 um from the end
taps. The well now ends 0.7 um beyond the taps' diffusion, and two more taps
stand beside MPW2.

LVS then found the top plates of CDL and CDH unconnected. Magic's cap_cmim
generator clips each side to 30 um unless its own wmax and lmax are raised,
so the 36 um capacitors came out at 30 um and their TopMetal1 exits, placed
for 36 um, ended short of the plates. The script now passes the size as the
limit, and the KLayout deck allows up to 5625 um² per MIM.

Magic extracts the npn13G2 instances with their emitter size alone
(``XQA na na VSS VSS npn13g2 nx=1``), so the kit's default selft=1 would have
turned self-heating back on in every extracted bench while the schematic runs
selft=0. The Makefile therefore copies signoff's extraction to
``build/extracted-core/core.spice`` with selft=0 added to each npn13G2 line
(``ardenz/extracted.py``), and ``signoff/core.toml`` names that copy as the
core's extracted netlist. ``signoff extract`` writes no netlist for a layout
that does not match its schematic, so the planted core_qb_node fault remakes
only the GDS, and LVS catches it there.

Schematic conversion stopped once the core's wire loads were cut
----------------------------------------------------------------

With the core drawn, the estimated wire loads on VBEL, VBEH, VDUM and SWAP in
``spice/ardenz.spice`` lost the share that the core's extraction now carries
(38, 38, 44 and 23 fF). The conversions of the macro with the extracted core
ran to their end at all three corners, in sign-off and by hand. ``make
convert`` on a fresh clone, which still simulated the schematic netlists,
then stopped with "timestep too small" on QA at 30.72 us, as EN rose, at a
step of 6.25e-19 s. The schematic core carries none of the extraction's
capacitance, so its lines were lighter than in any run before, and this is
the same numerical stop that stands behind the CPU row of the pending list.
``make convert`` and ``make mismatch`` now simulate the macro's cells as
sign-off does, with the core and integrator 1 from their extractions
(``build/cells/drawn.spice``).

Vbe settled late when the code latches powered up at one
---------------------------------------------------------

The phase latches of CODE4 to CODE0, GUARD and FINE pass only while PH1 is
high, and PH1 stays low until the first clock of a conversion, so a die that
powers up with them at one keeps those ones through the wake-up wait. With a
code bit at one, its capacitors' bottom plates sit on the DAC bus, which PH2D
ties to VBEH on the + half and to VBEL on the − half while the clock is held
low, and their top plates sit on SUMP and SUMN, which PRE holds on VCM. At
enable VCM rises above 1.6 V within 2 us and decays toward 1.09 V with a time
constant of about 12 us, and about 5 pF a half draws C·dVCM/dt out of the
core's outputs. VBEL, fed by the single 2 uA source, came back within 0.5 mV
of its final value only 25.5 us after EN at slow, −40 C, against 20 us. The
wakeup bench had loaded the bias and core with fixed capacitors to ground,
so it never saw the DAC, VCM's real load or the latches' state.

The wakeup bench now starts the whole macro from power-down, its inputs from
kit buffers at their idle levels, and writes the code latches at one and at
zero with one clock pulse before EN rises (``ardenz/wakeup_bench.py``). On
the circuit without the fix below (commit 439e870, by hand with ``signoff
sim``) it read Vbe settling after 25.5 us at slow, −40 C, 14.4 us at slow,
125 C, 10.7 us at typical, 125 C, and 12.1 and 6.4 us at fast, −40 and
125 C, with the latches written at one, and 2.0 to 3.5 us with them at zero.
Its run at typical, −40 C stopped with "timestep too small" on QA as the
codes fell.

Fix: every phase latch clears while PRE is high, through an NMOS from Q to
VSS whose gate is PRE's level-shifted line. PRE is high whenever CLKA is
held low and falls half a period before the first PH1, so the first code
write is untouched and the DAC holds code zero through the wake-up wait.
Once Q is low the clear carries no current. With a 1u/0.45u clear (commit
ee1944e) the same bench read Vbe settling in at most 3.54 us and the bias in
at most 3.99 us at every corner, both temperature ends and both latch
states, but in ``make check`` on a fresh clone the conversion stopped with
"timestep too small" on QA at phase edges, at 95.02 us at typical and
120.03 us at slow; fast ran to its end. The conversion decks of that commit
and of the variants below differ only in the clear's lines. Four variants,
each converted at typical and slow by hand with ``signoff sim``, all ran to
their end with the same X as each other (x_error −0.00623 and −0.00774): the
clear at 2u/0.45u, the clear on the five code latches, GUARD and FINE alone,
a 4u/0.4u PMOS from QB to VDDA on PRE's inverted line, and that PMOS on the
code latches alone. The 2u/0.45u NMOS on all nine latches is the fix, the
nearest to the first; the stop belongs to the numerical one of the CPU row
in ``signoff/pending``. With it, ``make check`` on a fresh clone of commit
e6c9c62 converted at all three corners and read Vbe settling in at most
3.58 us and the bias in at most 3.99 us from EN. The timing deck (``benches/timing.sp``,
by hand at the three locked corners) had also stopped with "timestep too
small" on vcm in its supply ramp at typical and slow with the 1u clear; with
the 2u clear it runs at its own trtol of 7.

The bench itself needed two tries. Started from an operating point with the
latches held by ``.ic``, it stopped with "timestep too small" on QA 0.46 us
after EN at slow, −40 C, and its operating point failed at 125 C and at the
fast corner. Started, as the conversion is, from a VDDA ramp, it stopped on
QA in the ramp at slow, −40 C under ngspice's default trtol of 7 with the 1u
clear, and ran at every corner at trtol 1, which the conversion decks run at
because of their XSPICE devices; it keeps trtol 1.
