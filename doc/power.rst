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
only), from the run of 2026-12-25 on the design of commit ca9e395. The
calibrated code was 8 at tt and 10 at ff_hot.

The read energy per access at tt (1.2 V, 27 C), averaged over the sixteen
reads, is listed below. The budgets are the architecture's lines regrouped
by block, with RBL counted in the array's bitline line.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 40

   * - Block
     - Read energy
     - Budget
     - What it holds
   * - Array
     - 0.551 pJ
     - 0.43 pJ
     - 17 bitline pairs, data lines, write drivers, amplifiers, output
       latches and Q
   * - Timing core
     - 0.351 pJ
     - 0.14 pJ
     - RBL (about 93 fF, discharged to ground on every read) and the SAE
       driver and net
   * - Control
     - 0.346 pJ
     - 0.32 pJ
     - input capture, clock gates, PCH_N driver, WLEN chain and cycle logic
   * - Row decoder
     - 0.214 pJ
     - 0.16 pJ
     - predecoders, wordline drivers and their headers, the dummy row
   * - Calibration domain
     - 0.00001 pJ
     - 0.01 pJ
     - FSM on its switched rail, trim register and isolation
   * - Total
     - 1.463 pJ
     - 1.06 pJ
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
     - 0.808 uA
     - 0.77 uA
     - 272 array and canary cells and the column periphery
   * - Row decoder
     - 0.263 uA
     - 0.04 uA
     - predecoders and 17 wordline drivers
   * - Control
     - 0.222 uA
     - 0.14 uA
     - own low-leakage flops, clock gates, drivers and logic
   * - Timing core
     - 0.221 uA
     - included in the array line
     - 16 replica cells, the pull-down bank, three precharge cells and the
       SAE driver
   * - Calibration domain
     - 0.030 uA
     - 0.02 uA
     - trim latches, header control and isolation, with the FSM's rail off
   * - Total
     - 1.543 uA
     - 0.97 uA
     - limit 1 uA

2. Where the limits are missed
==============================

The read energy misses its limit by 0.26 pJ. The timing core and the array
carry most of the excess. RBL runs to ground on every read, because the
replica wordline is not reset at SAE, so the trip gate sees a full level,
which costs about 0.13 pJ at tt. The array's bitlines split by about 510 mV
at the calibrated code at tt, well above the 120 mV that the reads need,
because the canary's data line carries only 0.51 to 0.62 of its bitline
split and its skew was raised to keep the calibrated code at 3 or more at
ss_cold. The lowest bitline of the first read after each write phase falls
to about 0.30 V, against about 0.61 V in the other reads, for a reason not
found yet.

The standby current misses its limit by 0.54 uA. The decoder leaks 0.22 uA
over its budget, because the four drivers of the selected group see VDD
through their header and the idle predecoded lines are held by wide PMOS.
The timing core's 0.22 uA is not in any budget line, and its SAE driver's
wide output stage and the three precharge cells are the first places to
look. Both rows stand in ``signoff/pending``.
