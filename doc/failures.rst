..
   ===========================================================================
    failures.rst                  design failures met, with cause and fix
   ===========================================================================

1. Design failures
==================

Each failure below was met in simulation while the macro was built. The
cause and the fix are given for each.

Every circuit figure below is from the schematic (ngspice on the leaf-cell
netlists and the hand-written SPICE, with no model), except that the macro,
``timing_core`` and ``canary_column`` figures of the replica-timer entries and
those after them simulate the drawn timing core's extracted netlist. The
figures of single cells and amplifiers come from block decks that were run
by hand at the corners named and are not kept in the project, so no
committed bench reproduces them. The canary write margin is the figure of
the ``canary_write`` bench, and the operating-point and time-point figures
are from hand runs of the ``macro`` bench at the corners named. The FSM
figures come from its synthesis and stock-flow runs.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - The canary read 0.83 to 0.98 of an array cell's current with its pass
       gate L doubled to 0.26 um.
     - Velocity saturation makes a short device lose less than half its
       current when L doubles, and the longer device gains most when cold.
       At 0.97 a 100 mV skew leaves an array split near 103 mV.
     - Pass gate L of 0.50 um at the array W, which gives 0.58 to 0.81 over
       the corners. The canary write margin stays above 470 mV at sf_cold.
   * - Bitcell leakage missed its 1.7 nA share at ff_hot (2.33 nA), and a
       longer NMOS L made it worse.
     - The sg13_lv NMOS leaks more per micron as L grows (3.7 nA/um at
       0.13 um, 25 nA/um at 0.5 um at ff_hot), so the planned fallback of
       longer pass-gate and pull-down L raises leakage.
     - Not fixed. Only the pull-up L was lengthened. The row stays pending
       with its best figure.
   * - The canary amplifier's skew tracked badly over corners when it was
       set by the latch NMOS width (28 to 55 mV) or L (26 to 163 mV).
     - Those devices change their share of the latch current with corner.
     - The DL-side isolation PMOS is 1.85 um against 0.6 um, which gives
       105 to 124 mV at the five corners.
   * - SAE to Q falling took 0.47 ns at tt.
     - The output latch node rose only through a 0.2/0.26 um keeper PMOS.
     - A 0.4/0.13 um keeper with 1.0 um set and reset stacks, 0.31 ns at tt
       and 0.52 ns at ss_cold.
   * - The FSM subcircuit came out with its ports in the wrong order.
     - read_slang numbers ports in order of first use.
     - A Verilog wrapper in ``scripts/synth_fsm.ys`` restores the declared
       order, which the converter follows.
   * - The build netlisted with the wrong kit's xschem start-up file.
     - The shell exports ``PDK`` for another kit, and a conditional
       assignment in the Makefile let it through.
     - The Makefile sets ``PDK`` unconditionally.
   * - The SNM sweep lost its sweep limit in the second ``dc`` run.
     - A vector belongs to the plot that made it, and each analysis opens a
       new plot.
     - The value is copied once into a ``set`` variable.
   * - The macro bench spent nine minutes on its operating point, and 100 ns
       of transient took seven minutes.
     - The default sparse solver was slow at this size, and a 20 ps print
       step also capped the internal time step at 20 ps, so idle cycles cost
       as much as accesses.
     - ``.option klu`` and a 0.5 ns step in the deck. The operating point
       now takes under 10 s, and the same 30 ns went from 1589 to 363 time
       points.
   * - With gmin stepping switched off to save time, the operating point
       failed at ss_cold and sf_cold.
     - At -40 C source stepping alone does not converge on the whole macro,
       while gmin stepping does in a few seconds. Gmin stepping had been
       switched off after it failed at 27 C on an earlier control netlist.
     - The deck keeps ngspice's default order of gmin stepping, then source
       stepping.
   * - Wordlines stayed on about 1 ns after SAE, and the canary bitline fell
       to 0.2 V in a read.
     - WLEN fell only after the cycle-end delay cell and then its own rising
       delay cell.
     - WLEN is the AND of ACT and its delayed copy, so it falls with ACT,
       and a read ends at SAE. Writes keep one delay cell more.
   * - The flow re-encoded the FSM phase as one-hot (17 flops), so the
       routed FSM differed from the simulated gate netlist (13 flops).
     - The stock synthesis runs FSM extraction and recoding.
     - ``SYNTH_ARGS = -nofsm`` in the flow configuration.
   * - The fast-corner parasitics came out scaled by 0.80 instead of 0.89.
     - ``adjust_rc`` carries over to a later extraction in the same
       OpenROAD run.
     - Each RC scale is extracted in its own OpenROAD run.
   * - The RTL reset test reported every output unknown.
     - Reset was low from time 0 with no edge, and a flop model with an
       edge-triggered asynchronous reset never saw it fall.
     - The testbench starts reset unknown and drives it low, as a supply
       ramp does. The gate netlist on the kit's models passes the same test.
   * - The replica did not time: RBL fell to its trip point in about 15 ps,
       so each code moved SAE by 1.4 to 6 % and the calibrated codes ran from
       1 to 11 over the corners.
     - About 20 fF on RBL against 16 units of about 30 uA.
     - A 7 um by 7 um MIM on RBL, about 93 fF in all. On the extracted core
       each code step now adds 2.7 % or more and code 15 is 5.6 to 6.7
       times code 0 (``timing_core`` bench, five corners).
   * - The trip-to-SAE delay stayed at 100 to 185 ps at tt against 80 ps,
       so RBL's fall is only about 53 % of RWL to SAE instead of 2/3.
       Attempt 1: units of two and of three pass gates in series, to slow
       RBL and shrink the fixed part's share. Attempt 2: the SAE driver as
       a skewed inverter, a low switching point, a Schmitt trigger, a
       regenerative pull-down on RBL, a charge-transfer device with a
       keeper, and one large inverter (100 to 185 ps). Attempt 3: a
       footless domino chain reset by PCH_N (107 to 114 ps).
     - At the RBL slope a timer needs (4 to 5 mV/ps at code 7) a static
       trip gate needs about 60 ps to swing, and two stages into about
       80 fF of SAE need about 60 ps more. The stacked units turn on 60 to
       80 ps after a cell, which lands in the fixed part. The domino chain
       moved SAE only about 10 ps earlier.
     - Not fixed. The three-stage driver of 140 ps (extracted, tt) stays,
       and rows ``timing_core_rbl_share`` and ``timing_core_trip_to_sae``
       stand pending with their figures.
   * - At ss_cold the canary passed at code 0 and calibration held code 1,
       against a held code of at least 3.
     - The canary skew was about 97 mV on the data line at ss_cold, under
       the 100 mV that the chain needs, and the fixed part of the timer
       delay is largest at ss_cold, so code 0 already gave that split.
     - The canary amplifier's DL-side isolation PMOS went from 1.85 um to
       2.2 um. In the ``canary_column`` deck at ss_cold, 2.1 um moved the
       first pass from code 1 to code 3; 2.5 um failed every code up to 3.
   * - WDEN could glitch for about 140 ps at the start of a read that
       followed a write, found by reading the control's clocking.
     - ACT had moved to the free clock to shorten CLK to WLEN, while WE_Q
       stayed on the gated clock, and WDEN is ACT and WE_Q.
     - ACT shares the gated clock with WE_Q again. Access at ss_cold moved
       from 3.01 to 3.03 ns in the macro bench, with the canary change above
       in the same run.
   * - The lowest bitline of the first read after the write phases falls to
       about 0.30 V at tt, while every other read stops near 0.61 V.
     - Not found yet. Moving ACT back to the gated clock did not change it.
       The read data and the split at SAE of those reads equal the others'.
     - Open. It costs read energy in two of the sixteen reads.
   * - The canary's data-line share was 0.51 to 0.62 of its bitline split,
       against 0.63 to 0.72 for an array column, which lifts the array
       split at the canary's first pass to 400 to 450 mV.
     - The canary column's dummy mux and its amplifier's wide isolation
       device load its data line more than an array column's.
     - Not fixed. The split window is a design target, not a row, and the
       ``bitline_split`` row holds at every corner.
   * - The decoder leaked 231 nA at ff_hot against its 40 nA budget.
     - The four drivers of the selected group see VDD through their header,
       and the three low predecoded lines are held by 2.4 um PMOS.
     - Not fixed yet; ``standby_leakage`` stands pending.

