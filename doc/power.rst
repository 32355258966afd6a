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
only), from the run of 2026-12-25 on the design of commit ea0ebc4, whose
macro bench wrote and read four words (the bench now keeps the eight of the
specification). The calibrated code was 7 at tt and 9 at ff_hot.

The read energy per access at tt (1.2 V, 27 C), averaged over the eight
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
     - 0.526 pJ
     - 0.43 pJ
     - 17 bitline pairs, data lines, write drivers, amplifiers, output
       latches and Q
   * - Timing core
     - 0.368 pJ
     - 0.14 pJ
     - RBL (about 93 fF, discharged to ground on every read) and the SAE
       driver and net
   * - Control
     - 0.375 pJ
     - 0.32 pJ
     - input capture, clock gates, PCH_N driver, WLEN chain and cycle logic
   * - Row decoder
     - 0.293 pJ
     - 0.16 pJ
     - WLEN rail, row selects, group lines, wordline drivers and their
       headers, the dummy row
   * - Calibration domain
     - 0.00001 pJ
     - 0.01 pJ
     - FSM on its switched rail, trim register and isolation
   * - Total
     - 1.562 pJ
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
     - 0.805 uA
     - 0.77 uA
     - 272 array and canary cells and the column periphery
   * - Row decoder
     - 0.050 uA
     - 0.04 uA
     - WLEN rail switch, row selects, group lines and 17 wordline drivers
   * - Control
     - 0.183 uA
     - 0.14 uA
     - own low-leakage flops, clock gates, drivers and logic
   * - Timing core
     - 0.221 uA
     - included in the array line
     - 16 replica cells, the pull-down bank, three precharge cells and the
       SAE driver
   * - Calibration domain
     - 0.029 uA
     - 0.02 uA
     - trim latches, header control and isolation, with the FSM's rail off
   * - Total
     - 1.289 uA
     - 0.97 uA
     - limit 1 uA

2. Where the limits are missed
==============================

The read energy misses its limit by 0.36 pJ. The array's bitlines split by
about 470 mV at the calibrated code at tt, well above the 120 mV that the
reads need. The split is set by the canary chain, and code 0 already gives
about 360 mV at tt, because the fixed part of the timer (trip to SAE, about
147 ps) is twice its budget. RBL (about 93 fF) runs to ground on every read
for about 0.13 pJ, and the SAE net with the decoder's headers takes most of
the rest of the timing core's share. The decoder takes its supply from a
WLEN rail that swings on every access, which cut its standby from 0.263 to
0.050 uA and raised its read energy from 0.214 to 0.293 pJ. The RD driver
removed the extra discharge of the first read after each write phase
(1.47 pC against 1.22 pC in the earlier runs).

The standby current misses its limit by 0.29 uA. The cells take about
0.70 uA of the array's 0.805 uA. The timing core's 0.22 uA is not in any
budget line, and its SAE driver's wide output stage and the three precharge
cells are the first places to look. The control leaks 0.183 uA against
0.14 uA, spread over its clock gates, drivers and flops. Both rows stand in
``signoff/pending``.
