Conversions outside CI
======================

CI converts once at each locked corner. The runs below were made by hand on
2026-12-20 with the circuit of commit ab6c528 (schematic netlists, from
``build/cells/all.spice``), each with ``python3 -m ardenz.convert_bench`` and
the options shown. Every run starts from power-down with VDDA ramped up from
zero over 4 us, and runs with ``gmin=1e-11`` and ``rshunt=1e12`` unless the
row says otherwise.

Corners and trim temperatures
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Corner
     - Command options
     - Result
   * - typical, 27 C
     - ``--corner typical``
     - X 15.92475, x_error −0.00644, n and k_lo 15
   * - slow, −40 C
     - ``--corner slow``
     - X 23.18497, x_error −0.00481, n 23, k_lo 22
   * - fast, 125 C
     - ``--corner fast``
     - X 9.84341, x_error −0.00647, n and k_lo 9
   * - typical, 100 C
     - ``--corner typical --temp 100``
     - X 11.02970, x_error −0.00417, n 11, k_lo 10
   * - typical, 0 C
     - ``--corner typical --temp 0``
     - X 18.41014, x_error −0.00615, n 18, k_lo 17. The bench stopped after
       the conversion, because its phases file held one time stamp twice;
       X was taken from the run's decision record with the back end, and
       the phase-edge reader now drops repeated time stamps.
   * - ss_cold_3v6 (ss, −40 C, VDDA 3.6 V, VDDD 1.08 V)
     - ``--corner ss_cold_3v6``
     - no figure: the run passed the VDDA ramp, which no run of this
       crossing did before, but ngspice stopped with "timestep too small" on
       QA at 30.79 us, as EN rose

With the fixed pair of the previous landing, ss_cold_3v6 had stopped on QL
in the VDDA ramp with ramps of 4, 3 and 6 us and as EN rose with a 2 us
ramp, and typical at 0 C had needed a 3 us ramp.

Mismatch seeds
--------------

``make mismatch`` converts mismatch seeds 8, 24 and 26 at typical side by
side. Seeds 8 and 26 gave the lowest and the highest X at −40 C with the
fixed pair, and seed 24 the worst coarse offset. The bias and the core come
first in the macro and the macro first in the deck, so each conversion
meets the same die as that seed's operating-point deck, and the bench checks
it at the end of the wake-up wait (``wait_offset_mv``). x_error is taken
against that seed's own operating point. x_model is not comparable here,
because the model's block benches expand other devices before the blocks
they measure.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Seed
     - Result
     - Core
   * - 8
     - X 15.96696, x_error −0.01963, wait_offset 0.045 mV
     - X of the operating point 15.98660
   * - 24
     - with the 4 us ramp, no figure: ngspice stopped with "timestep too
       small" on QA at 0.763 us, in the VDDA ramp. With the 6 us ramp of
       commit 81de1a5: X 15.72654, x_error −0.00850, wait_offset 0.044 mV
     - X of the operating point 15.73504
   * - 26
     - X 15.77400, x_error −0.01817, wait_offset 0.173 mV
     - X of the operating point 15.79217

Seeds 8 and 26 ran with the 4 us ramp of commit ab6c528 and were not
converted again with the 6 us ramp, which took them through the first 60 us
in shortened runs. They read X about 0.019 below their own core, three times
the shift at the nominal corners, and seed 24 reads 0.0085 below. The likely cause is the mismatch of
the DAC's Vbe units against its ΔVbe units, which scales X directly; it was
not split by device.

With the 4 us ramp, seed 24 stopped at the same instant with
``gmin=1e-10`` beside ``rshunt=1e12`` and with ``gmin=1e-10`` alone. With
``rshunt=1e10`` it passed the ramp and the wake-up in a 100 us run, but that
shunt moves the core's operating point by 0.34 mV, so the convert bench
took the 6 us ramp instead (``doc/failures.rst``).
