..
   ===========================================================================
    crossings.rst                 block benches at the crossings of the ranges
   ===========================================================================

1. Crossing runs
================

The locked corners pair slow process with low supply and cold, and fast
process with high supply and hot. The runs below cross them: slow process
cold at low supply (ss_cold), fast process hot at low supply (ff_low_hot,
ff at 1.08 V and 105 C), and the passives against the transistors
(ss_passive_bcs, ss_cold with best-case resistors and capacitors, and
ff_passive_wcs, ff_hot with worst-case ones). The corners are defined in
``signoff/crossings/lucidread_crossings.toml``, which includes the macro's
configuration, so every row is judged as in CI. They were made on
2026-12-25 on the circuit of commit acc2444, outside CI, by

.. code-block:: sh

   CROSSING_MACRO=0 CROSSING_JOBS=6 CROSSING_SAMPLES=10 bash scripts/crossings.sh
   signoff sim signoff/crossings/lucidread_crossings.toml macro --corner ff_low_hot --at temp=105

The first line is ``make crossings`` without its macro run. The margin
benches (``snm``, ``write_margin``, ``sense_offset``) ran 10 mismatch
samples at each crossing instead of the 200 or 30 of CI, so their
statistics there are coarse. Every figure is from the schematic, with the
timing core simulated from its extracted netlist.

2. Results
==========

The block rows at the four crossings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 30 20

   * - Row
     - Limit
     - Result over the four crossings
     - Status
   * - ``timing_core_step``
     - at least 2 %
     - 2.72 to 2.95 %
     - met
   * - ``timing_core_range``
     - at least 3
     - 5.63 to 6.66
     - met
   * - ``timing_core_rbl_share``
     - at least 66.7 %
     - 51.9 to 54.8 %
     - missed, as at the locked corners (pending)
   * - ``timing_core_trip_to_sae`` (judged at tt in CI)
     - at most 80 ps
     - 96 to 259 ps
     - missed, as at tt (pending)
   * - ``canary_ratio``
     - 0.5 to 0.65
     - 0.509 to 0.550
     - met
   * - ``canary_latch_hold``
     - 0
     - 0
     - met
   * - ``canary_write``
     - at least 80 mV
     - 313.6 to 627.7 mV
     - met
   * - ``fsm_code_held``
     - 0
     - 0
     - met
   * - ``fsm_rail_off``
     - at most 0.1 V
     - 0.8 to 1.5 mV
     - met
   * - ``fsm_outputs_defined``
     - 0
     - 0 at three crossings; at ff_low_hot 1 on the first bench, 0 on the
       revised one (see below)
     - met
   * - ``read_snm_mean`` and sigma (10 samples)
     - mean at least 50 mV
     - mean 108.4 to 186.3 mV, sigma 10.9 to 11.4 mV
     - met
   * - ``write_margin_mean`` and sigma (10 samples)
     - mean at least 80 mV
     - mean 352.2 to 443.7 mV, sigma 17.9 to 18.4 mV
     - met
   * - ``sense_offset``, mean - 3 sigma and mean + 3 sigma (10 samples)
     - -40 to 40 mV
     - -36.8 to 33.2 mV
     - met

The SNM and write-margin rows carry their own supply and temperature
(1.08 V and 105 C, 1.08 V and -40 C), so at the crossings only the process
and the passives changed for them. These three benches ran by
``signoff sim signoff/crossings/lucidread_crossings.toml BENCH --corner
ss_cold,ff_low_hot,ss_passive_bcs,ff_passive_wcs --samples 10``, the same
command that the script gives them. The smallest SNM mean, 108.4 mV at
ff_low_hot, is 38 mV under the typical corner's and leaves about 65 mV for
mean minus 4 sigma. The canary ratio comes within 2 % of its lower bound at
ss_passive_bcs.

The whole macro at ff_low_hot is listed below against its rows.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Result
     - Status
   * - Bit errors, CAL_FAIL, undecided cells
     - 0, 0, 0
     - met
   * - Calibrated code
     - 9
     - met (3 to 13)
   * - Bitline split at SAE, data-line split
     - 451.0 mV, 315.5 mV
     - met (at least 120 mV)
   * - Clock to Q
     - 2.20 ns
     - met (at most 4.5 ns)
   * - Read energy
     - 1.22 pJ
     - over 1.2 pJ, a row judged at tt alone
   * - Standby current
     - 1.33 uA
     - over 1 uA, a row judged at ff_hot alone

Every block kept working at every crossing. One row was missed at a
crossing and nowhere else: ``fsm_outputs_defined`` at ff_low_hot, where CAL
read 0.59 V at the checkpoint 5.5 ns after the reset. The circuit was
right. After RST_N falls with the rail off, the header turns on and
VDD_CAL rises in 4 to 6 ns, and RAIL_OK then opens the isolation, so CAL
makes one clean rise to its reset level. At ff_low_hot that rise fell on
the checkpoint. The bench now checks the outputs with the rail off and from
two cycles after the reset on, as the row requires, and also checks that
each output sits at its own defined level (``wrong_level_outputs``). Rerun
by ``signoff sim signoff/crossings/lucidread_crossings.toml fsm_power
--corner ff_low_hot --samples 0`` on the revised bench and the same circuit,
both figures are 0 and the rail wakes in 5.4 ns. The case is kept in CI as
the row ``fsm_outputs_ff_low_hot`` (ff_hot at 1.08 V). Every other row missed
at a crossing is missed at the locked corners too and stands there already.
