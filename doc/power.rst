..
   ===========================================================================
    power.rst                     read energy and standby current by block
   ===========================================================================

1. Breakdown by block
=====================

The macro's read energy at tt and its standby current at ff_hot are split by
block below. Each block of the top level has its own supply in a generated
copy of the macro and its bench (``make power``, which runs
``scripts/make_power_bench.py`` and then ``signoff sim build/power/power.toml
power --corner tt,ff_hot``). The bench is the macro bench itself, so the
sequence, the calibration and the measures are the same. Every figure is from
the schematic with the drawn timing core's extracted netlist (capacitance
only), from the run of 2026-12-26 on the design of commit ebd827b. The
calibrated code was 1 at both corners, with a split of 640 mV at tt.

The read energy per access at tt (1.2 V, 27 C), averaged over the eight
reads, is listed below. The budgets are the architecture's lines, with RBL
counted in the timing core and the array footer, which is not built yet,
left out.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 40

   * - Block
     - Read energy
     - Budget
     - What it holds
   * - Array
     - 0.577 pJ
     - 0.38 pJ
     - 17 bitline pairs, data lines, write drivers, amplifiers, output
       latches and Q
   * - Timing core
     - 0.298 pJ
     - 0.23 pJ
     - RBL, the trip latch, the SAE driver and net
   * - Control
     - 0.359 pJ
     - 0.27 pJ
     - input capture, clock gates, PCH_N driver, WLEN chain and cycle logic
   * - Row decoder
     - 0.342 pJ
     - 0.24 pJ
     - WLEN rail, read close, row selects, group lines, wordline drivers
       and the dummy row
   * - Calibration domain
     - 0.00001 pJ
     - 0.01 pJ
     - FSM on its switched rail, trim register and isolation
   * - Total
     - 1.575 pJ
     - 1.13 pJ
     - limit 1.2 pJ

The standby current at ff_hot (1.32 V, 105 C, clock stopped, CE low) is
listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 40

   * - Block
     - Standby
     - Budget
     - What it holds
   * - Array
     - 0.807 uA
     - 0.27 uA
     - 272 array and canary cells and the column periphery
   * - Row decoder
     - 0.067 uA
     - 0.05 uA
     - WLEN rail switch, read close, row selects, group lines and 17
       wordline drivers
   * - Control
     - 0.180 uA
     - 0.15 uA
     - own low-leakage flops, clock gates, drivers and logic
   * - Timing core
     - 0.058 uA
     - 0.06 uA
     - replica pass gates, the pull-down bank, its enable inverters, the
       RBL precharge, the trip latch and the SAE driver
   * - Calibration domain
     - 0.029 uA
     - 0.03 uA
     - trim latches, header control and isolation, with the FSM's rail off
   * - Total
     - 1.141 uA
     - 0.56 uA
     - limit 1 uA

2. Where the limits are missed
==============================

The read energy misses its limit by 0.38 pJ. The row closes from the
replica's trip, but the close takes 272 ps at tt on the extracted core (four
stages into fan-outs of five and four), so code 0 already leaves the array
bitlines far above the canary's need. Calibration therefore holds code 1,
and the split at tt is 640 mV against the 300 mV of the split window row. The
unselected columns swing with it, which keeps the array line 0.2 pJ over
its budget. RBL still runs to within about 0.1 V of ground at code 7, since
RWL closes only with the row. The decoder's share rose from 0.29 to
0.34 pJ with the read close and the wider select pull-ups and wordline
pull-downs that speed it.

The standby current misses its limit by 0.14 uA. The cells take most of the
array's 0.807 uA, and the clamp of the array's idle source is the next step.
The timing core is down from 0.221 to 0.058 uA: the replica load cells are
bare pass gates, the RM enables are own L = 0.26 um inverters and the SAE
output stage is two 8 um PMOS in series. Both rows stand in
``signoff/pending``.
