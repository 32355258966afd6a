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
sequence, the calibration, the 1.5 us idle and the measures are the same.
Every figure is from the schematic with the drawn timing core's extracted
netlist (capacitance only), from the run of 2026-12-26 on the design of
commit a6430b4. The calibrated code was 1 at both corners, with a split of
637 mV at tt.

The read energy per access at tt (1.2 V, 27 C), averaged over the sixteen
consecutive reads, is listed below. The budgets are the architecture's
lines, with RBL counted in the timing core and the array footer, which
stays on across consecutive accesses, in the array.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 40

   * - Block
     - Read energy
     - Budget
     - What it holds
   * - Array
     - 0.578 pJ
     - 0.40 pJ
     - 17 bitline pairs, data lines, write drivers, amplifiers, output
       latches, Q and the array footer
   * - Timing core
     - 0.312 pJ
     - 0.23 pJ
     - RBL, the trip latch, the SAE driver and net
   * - Control
     - 0.383 pJ
     - 0.27 pJ
     - input capture, footer flop, clock gates, column select drivers,
       PCH_N driver, WLEN chain and cycle logic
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
     - 1.614 pJ
     - 1.15 pJ
     - limit 1.2 pJ

The standby current at ff_hot (1.32 V, 105 C, clock stopped, CE low,
averaged over the last 100 ns of the idle with VSSA settled at 247 mV) is
listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 40

   * - Block
     - Standby
     - Budget
     - What it holds
   * - Array
     - 0.359 uA
     - 0.27 uA
     - 272 array and canary cells on VSSA, the column periphery, and the
       footer with its driver and clamp
   * - Row decoder
     - 0.060 uA
     - 0.05 uA
     - WLEN rail switch, read close, row selects, group lines and 17
       wordline drivers
   * - Control
     - 0.191 uA
     - 0.15 uA
     - own low-leakage flops, clock gates, drivers and logic
   * - Timing core
     - 0.054 uA
     - 0.06 uA
     - replica pass gates, the pull-down bank, its enable inverters, the
       RBL precharge, the trip latch and the SAE driver
   * - Calibration domain
     - 0.029 uA
     - 0.03 uA
     - trim latches, header control and isolation, with the FSM's rail off
   * - Total
     - 0.693 uA
     - 0.56 uA
     - limit 1 uA

The ``array_footer`` bench (same commit, schematic) splits the array's
share: the 272 cells with VSSA at its idle level and the footer's driver
draw 0.190 uA at ff_hot, 6.9 nA of it in the driver, against the cells'
budget of 0.19 uA. The column periphery therefore takes about 0.17 uA
against its 0.08 uA.

2. Where the limits are missed
==============================

The read energy misses its limit by 0.41 pJ. The row closes from the
replica's trip, but the close takes 281 ps at tt on the extracted core (four
stages into fan-outs of five and four), so code 0 already leaves the array
bitlines far above the canary's need. Calibration therefore holds code 1,
and the split at tt is 637 mV against the 300 mV of the split window row. The
unselected columns swing with it, which keeps the array line 0.18 pJ over
its budget. RBL still runs to within about 0.1 V of ground at code 7, since
RWL closes only with the row. The decoder's share rose from 0.29 to
0.34 pJ with the read close and the wider select pull-ups and wordline
pull-downs that speed it. The control's share rose from 0.36 to 0.38 pJ with
the footer flop on the free clock and the interlocked column select drivers.
The row stands in ``signoff/pending``.

The standby current meets its limit since the cells' source is clamped up
in idle: the array's share fell from 0.807 to 0.359 uA. The total of
0.693 uA is still 0.13 uA over the budget of 0.56 uA, in the column
periphery (about 0.09 uA over), the control (0.04 uA over, with the footer
flop and the select drivers added) and the decoder (0.01 uA over).
