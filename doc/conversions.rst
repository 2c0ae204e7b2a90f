Conversions outside CI
======================

CI converts once at each locked corner. The runs below were made by hand on
2026-12-20 with the circuit of this landing (schematic netlists, from
``build/cells/all.spice``), each with ``python3 -m ardenz.convert_bench`` and
the options shown. Every run starts from power-down with VDDA ramped up from
zero over the time given by ``--ramp`` (4 us unless shown).

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Corner
     - Command options
     - Result
   * - typical, 27 C
     - ``--corner typical --trim`` (``make convert`` on a fresh clone with an
       empty HOME)
     - X 15.55838, x_error −0.00710, μ 0.347886, T 26.832 C
   * - typical, 100 C
     - ``--corner typical --temp 100``
     - X 10.65331, x_error −0.00467, n and k_lo 10
   * - typical, 0 C
     - ``--corner typical --temp 0``
     - no figure: ngspice stopped with "timestep too small" on QL at
       120.0 us, where the fine cycles begin
   * - typical, 0 C
     - ``--corner typical --temp 0 --ramp 3e-6``
     - X 18.04997, x_error −0.00684, n 18 and k_lo 17
   * - ss_cold_3v6 (ss, −40 C, VDDA 3.6 V, VDDD 1.08 V)
     - ``--corner ss_cold_3v6``
     - no figure: ngspice stopped with "timestep too small" on QL at
       0.98 us, in the VDDA ramp
   * - ss_cold_3v6
     - ``--corner ss_cold_3v6 --ramp 3e-6``
     - no figure: stopped the same way at 0.78 us
   * - ss_cold_3v6
     - ``--corner ss_cold_3v6 --ramp 6e-6``
     - no figure: stopped the same way at 1.50 us
   * - ss_cold_3v6
     - ``--corner ss_cold_3v6 --ramp 2e-6``
     - no figure: stopped on QL at 30.7 us, when EN rose

Where a run stops moves with small changes to the deck or the circuit, and
``doc/failures.rst`` lists what was tried. An earlier version of the deck (a
one-piece ramp, the default gmin, the core's diodes with self-heating and the
schematic wire loads of integrator 1) converted at typical, 0 C (x_error
−0.00671, X 18.067) and 100 C (−0.00458, X 10.664).
