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
   * - The lowest bitline of the first read after the write phases fell to
       about 0.29 V at tt, while every other read stopped near 0.61 V. Such a
       read drew 1.47 pC against 1.22 pC.
     - RD, the inverse of the write flop, was driven by the minimum
       low-leakage inverter into the four wordline headers, the seventeen
       drivers and five output latches, and took about 2 ns to rise. At SAE
       the decoder still saw a write and kept the wordline on for about
       0.5 ns more. The output latch's set and reset stacks wait for RD too,
       so those reads also set the access time (1.98 to 2.04 ns at tt against
       1.41 to 1.49 ns for the others). Moving ACT back to the gated clock
       had not changed it.
     - RD has its own driver (``lr_inv_rd``, 1.0 um PMOS, 0.5 um NMOS), so
       it settles within a few hundred picoseconds of the clock edge. The
       lowest bitline is now above 0.5 V in every read. In the run that
       also brought the switched decoder rail, access at tt came from 2.04
       to 1.61 ns and at ss_cold from 3.03 to 2.44 ns.
   * - The canary's data-line share was 0.51 to 0.62 of its bitline split,
       against 0.63 to 0.72 for an array column, which lifts the array
       split at the canary's first pass to 400 to 450 mV.
     - The canary column's dummy mux and its amplifier's wide isolation
       device load its data line more than an array column's.
     - Not fixed. The split window is a design target, not a row, and the
       ``bitline_split`` row holds at every corner.
   * - The canary's data line kept only 0.40 to 0.50 of its bitline split
       at tt (codes 0 to 6), so the array split at the first pass was about
       505 mV at tt.
     - The skew was set by a DL-side isolation PMOS of 2.2 um, which also
       loads the moving data line.
     - The DLB-side isolation went to the minimum 0.15 um, which adds skew
       without loading DL, and the DL side came down to 1.5 um. The share
       at tt rose to about 0.54. Eleven sizings were tried in ``cal_chain`` at
       tt. 1.4 um saved one code at tt (472 mV) but left ss_cold's first
       pass at code 2, the least the ``cal_code`` row allows, so 1.5 um
       keeps one code of margin there and the tt split stays near 505 mV.
       Longer latch NMOS and a PMOS capacitor on SNB spread the codes over
       the corners or acted too late.
   * - ``fsm_outputs_defined`` read 1 at ff, 1.08 V, 105 C in a crossing run.
     - The circuit was right. After a reset with the rail off, CAL makes one
       clean rise to its reset level once the rail wakes, 4 to 6 ns later,
       and at that crossing the rise fell on a checkpoint.
     - The bench checks the outputs with the rail off and from two cycles
       after the reset on, and checks each output's level as well. The case
       is a row in CI (``fsm_outputs_ff_low_hot``).
   * - The macro bench took 2300 to 2450 CPU-seconds a corner in CI, and the
       six runs about 233 CPU-minutes.
     - The profile of the tt run (accepted time points per 10 ns cycle) gave
       240 to 275 points in each active cycle, 62 in an idle one and 20 in
       standby, so the 32 accesses took two thirds of the run. Each time
       point needed about four Newton iterations, and 28 % of the steps were
       rejected. A reltol of 1e-3, 5e-4 or 2e-4, with Gear or trapezoidal
       integration and with or without rshunt, stopped with a time step too
       small at 13 to 130 ns.
     - Not fixed. Four words instead of eight took the bench from 60 to 44
       cycles and the six runs to 117 CPU-minutes, but the specification
       sets eight words, so the bench keeps them. A truncation-error bound
       of trtol 20 against 7 cut a further 30 % at tt on the earlier circuit
       (1882 to 1314 CPU-seconds, split 1.3 % lower, code, access and energy
       unchanged), but with the rail-switched decoder the runs at tt,
       ss_cold and sf_cold stopped with a time step too small at 79 ns, so
       the deck keeps ngspice's default. The FSM domain bench went from 190
       to 807 CPU-seconds a corner to about 110, and the timing core bench
       takes a 10 ps step instead of 5 ps. CI stays over its CPU budget
       (``ci_cpu_time`` in ``signoff/pending``).
   * - The decoder leaked 264 nA at ff_hot against its 40 nA budget.
     - The four drivers of the selected group saw VDD through their header,
       and the three low predecoded lines were held by 2.4 um PMOS.
     - The decoder takes its supply from a WLEN rail (``lr_wlen_rail``, a
       4.8/0.26 um switch and a clamp) that is clamped low between accesses,
       so every group line, header and wordline driver sits at 0 V in idle,
       and the n-wells of those PMOS sit on their switched supplies. Seven
       sizings were run in a deck of the decoder alone: 70.2, 55.6 and
       50.4 nA on the way, and 37.4 nA with a 3.6 um switch, which took the
       wordline to 722 ps after WLEN at ss_cold against 0.7 ns. The 4.8 um
       switch gives 49.7 nA, and the wordline comes 562 to 619 ps after WLEN
       at ss_cold. The rail swings on every access, so the decoder's read
       energy rose from 212 to 282 fJ at tt. About 29 nA is left in the row
       selects and 8 nA in the rail switch.
   * - The control leaked 216 nA at ff_hot against 140 nA.
     - The two clock gates (12 nA each), the WLEN and WDEN drivers (9 and
       10 nA), the flops (4 to 9 nA each), the RD driver (14 nA, mostly gate
       leakage of its loads) and the precharge driver (9 nA).
     - Long-L output PMOS in the four write-end delay cells
       (``lr_delay_write``), the flop's MPSB at L = 0.26 um and the precharge
       driver's output PMOS from 4.8 to 3.6 um gave 184 nA. Long L in the
       wordline delay cell as well gave 177 nA but slowed CLK to WLEN by
       33 ps, so it was not kept.
   * - The read energy stayed over its 1.2 pJ limit at tt. Attempt 1: the
       wordline reset at its driver by SAE, own control cells and the FSM on
       a switched rail (2.00 to 1.44 pJ). Attempt 2: the canary skew raised
       to keep the held code at 3 or more at ss_cold (1.46 pJ). Attempt 3:
       the RD driver, the canary skew on the DLB side and the switched
       decoder rail (1.56 pJ with four words, ``make power`` on commit
       ea0ebc4, and 1.51 pJ with the eight words of CI on commit 38eaf9e).
     - The array split at the calibrated code is about 470 mV at tt, and
       code 0 already gives about 360 mV, because the timer's fixed part is
       147 ps against 80 ps. RBL (about 93 fF) runs to ground on every read
       for about 0.13 pJ. The decoder rail that saves 0.21 uA of standby
       costs about 0.08 pJ.
     - Not fixed. Scaling the RM units and the RBL load down together would
       keep the delay and cut RBL's charge, but the core is drawn, and the
       split waits on the trip-to-SAE chain. ``read_energy`` stands pending
       with 1.51 pJ, and 1.44 pJ as its best.
   * - The standby current stayed over its 1 uA limit at ff_hot. Attempt 1:
       own low-leakage control cells and the FSM's rail switched off
       (3.69 to 1.54 uA). Attempt 2: the decoder on a switched WLEN rail,
       seven sizings (decoder 264 to 50 nA). Attempt 3: long-L delay cells,
       flop and precharge driver in the control (216 to 184 nA). The macro
       gave 1.29 uA (``make power`` on commit ea0ebc4).
     - The cells take about 0.70 uA and cannot narrow further (see the
       bitcell entry). The timing core's 0.22 uA is in no budget line, and
       the control's clock gates, drivers and flops leak 4 to 12 nA each.
     - Not fixed. ``standby_leakage`` stands pending with 1.29 uA.
   * - The timed model held code 4 at tt where the macro holds 7 and the
       ``model`` bench's own chain run 6 (``model`` bench at tt, schematic,
       extracted core). At ss_cold it held 1 against 2 and 3.
     - The model took one data-line share (the mean over the codes, 0.739)
       and the canary ratio at code 7 (0.466). The share rises from 0.68 to
       1.0 over the codes and the ratio from 0.36 to 0.91, and the canary's
       data-line split grows by only 11 to 13 mV a code near its pass, so a
       10 % error moved the pass by two codes.
     - Both are parameters per code (``dl_share_c``, ``canary_ratio_c``).
       The model then holds 7 at tt, as the macro does.
   * - The ``model`` bench stopped at tt, 1.32 V, 105 C and at sf, 1.2 V,
       105 C with RWL rising before the clock, in ``make record-codes``. A
       third point (sf, 1.32 V, 105 C) stopped too, and its log was not read
       before the rerun.
     - RWL rises again for about 80 ps after WLEN falls at those points
       (seen in the control and decoder run at tt, 1.32 V, 105 C), and the
       measure counted RWL edges from the start of the run.
     - Each read is measured from its own clock edge. Read again on the
       waveform, the edge is a stall rather than a pulse: RWL hangs at 0.65
       to 0.67 V for about 80 ps on its way down, because the dummy select
       was driven from the collapsing WLEN rail and its pull-down came on
       late. The row selects and the dummy select now take WLEN itself, so
       they close ahead of the rail, and ``access_end`` checks at every
       corner that precharge starts only once the wordline and RWL are
       below 0.1 V.
   * - The ``model`` bench's chain run read 15 codes of 16 at ff, 1.08 V,
       -40 C.
     - Reads near the canary's threshold are run again with 1 ns more, and
       the loop allowed only 17 reads for 16 codes.
     - 32 reads, one retry for every code.
   * - The ``interface`` bench stopped with a time step too small at
       ss_cold in its reset runs.
     - A kit buffer was fed straight from a PULSE source, as in the
       macro bench's clock buffer.
     - A kit AND gate in front of the buffer, as ``benches/fsm_power.sp``
       has.
   * - ``tools/rule_check.py`` passed two wide lines close together, for
       example two 0.5 um Metal1 lines 0.20 um apart over a 3 um run, or two
       6 um TopMetal2 lines 4 um apart over 60 um.
     - The spacing was a separation check between each metal and its own
       wide part. Two wide lines lie in both inputs, so no pair between them
       was measured. The kit's KLayout deck writes M1.e and its like the same
       way, and the tests had drawn a wide line beside a narrow one only.
     - A space check over the whole layer, which keeps an edge pair when
       either edge runs along a wide part, with each rule's parallel run as
       before. ``test_metal1_two_wide_lines_at_0p20_fail``,
       ``test_metal2_two_wide_lines_at_0p23_fail``,
       ``test_metal1_two_very_wide_lines_at_0p5_fail`` and
       ``test_topmetal2_two_wide_lines_at_4_fail`` failed before the fix,
       and each has a passing case at the rule's space. On the drawn core
       the script now measures two 0.4 um Metal2 lines 0.30 um apart over
       76 um, against 0.24 um, and finds no violation.
   * - The row closed 336 ps after the trip at tt (``timing_core``
       schematic run, code 7), against 60 ps. The trip latch took 121 ps
       to TRIP at half-rail, the read close 85 ps to OPEN, the row select
       72 ps and the wordline driver 60 ps.
     - Every stage after the trip carried minimum-size devices into a
       large fan-out: TRIP drives the read close and the SAE chain, OPEN
       the five selects (17.5 um of gate and 4.5 fF), each select four
       drivers (10 um), each driver 17 cells' pass gates.
     - Attempt 1. Read close 3 um over 8 um, select pull-up 4 um, driver
       pull-down 2 um, trip gate 3 um: 236 ps. Attempt 2. A light trip
       gate (the read close and the SAE input only) and a stronger hold
       loop (1 to 1.5 um): 233 to 240 ps, and the hold loop fires only
       once TRIP is past half-rail. Attempt 3. An NMOS on RBL from TRIP
       that speeds RBL once the trip begins: 239 to 250 ps, since it loads
       both RBL and TRIP before it helps. The kept sizing gives 233 ps. An
       inverter with a fan-out of four takes 85 ps in this kit at tt, and
       the trip gate still lags RBL's crossing by 66 ps with its load cut to
       a third, because RBL falls at only about 3.7 V/ns there. Four stages with fan-outs of
       five and four cannot close in 60 ps, so
       ``timing_core_trip_to_wl`` stays open with this figure.
   * - With the row closed about 233 ps after the trip, the canary passes
       at code 0 in the model's chain run at tt, so the held code is 1 with
       568 mV of split.
     - The timer's fixed part is the close chain. The bitlines fall at
       about 1.45 mV/ps, so a 200 mV split needs about 140 ps of open
       wordline, which is less than the chain alone.
     - None within this circuit. A larger skew would move the first pass
       up only by raising the split further. A replica row that rises ahead
       of the array wordline by the close chain's delay would take the chain
       out of the open time, but the design has RWL start with the wordline,
       so it is not built. ``cal_code``,
       ``bitline_split_window`` and ``read_energy`` rest on the close chain
       and are listed with it in ``signoff/pending``.
   * - The smallest code step fell to 1.64 % at tt (code 0 to 1, ``timing_core``
       schematic run), against 2 %.
     - The step is a share of the whole RWL-to-close time, and the close
       chain adds a fixed 233 ps to an RBL phase whose code 0 to 1 step is
       only 6 ps.
     - A 7.2 um MIM on RBL gave 2.04 % and a 7.5 um one 2.08 % on the
       schematic, since the slower ramp also slows the trip gate, and three
       pass gates in series per unit gave 1.59 %. The drawn core with a
       5.2 um MIM gave 1.94 % at tt. A 6.4 um MIM gives 2.13 % at tt and
       2.12 % at ss_cold on the extracted core, and 2.21 to 2.25 % at
       ff_hot, sf_cold and fs_hot, at the cost of 14 um2 more MIM on RBL.
       With it, code 15 at ss_cold outlasted the bench's 4.1 ns WLEN pulse,
       which the control does not have (a read's WLEN ends at SAE), so the
       bench now gives each code 7 ns and WLEN 5.1 ns.

   * - The first skewed canary amplifier with a long-L latch missed its
       offset row (sigma 7.27 mV against 6.7 mV, ``canary_offset`` at tt,
       30 samples) and loaded the canary's data line.
     - The skew leg pulled SNB to VSS through a device gated by SN and a
       current source gated by SAE. Its current was set apart from the
       latch tail, so the tail's and the leg's own mismatch moved the
       skew by 4.5 and 5.9 mV (sigma) on a skew of 112 mV. The gate on SN
       added 1.2 fF to the DL side (11.8 fF against the array amplifier's
       7.4 fF, small-signal at tt with SAE low).
     - The leg now pulls SNB into the latch tail through a device at the
       latch's L, gated by SAE, and a switch that an inverter of SOB turns
       off once a 0 is read, so no static current flows. The tail's
       mismatch then cancels (0.6 mV). Nothing of the leg is on SN: the
       DL side measures 11.3 fF, of which the leg adds 0.05 fF. Sigma is
       5.5 mV and the skew 106 mV (``canary_offset``, tt, 30 samples).
   * - ``cal_chain`` and ``canary_column`` stopped on the port count of the
       timing core and the decoder.
     - Both decks still fed SAE to the decoder's read close and left out
       TRIP when the trip latch came in.
     - The decoder takes TRIP and the core drives both SAE and TRIP, as in
       ``netlist/lucidread.sp``.
   * - On the core redrawn for the trip latch, the RM enables settled
       766 ps after RM moved at tt (``timing_core`` bench, extracted core,
       ``rm_settle_ps``), against 195 ps on the schematic.
     - The four EN buses ran 0.44 um apart along the whole bank and met
       the enable inverters left of it, so each enable carried 10 to 14 fF
       of wire, about 6 fF of it to its neighbours. RM 7 to 8 moves every
       enable, EN3 against the other three, and the minimum-width inverters
       drive that load slowly.
     - The buses are 1 um apart, each enable climbs to its bus beside its
       inverter, and each bus ends at its last unit. The enables carry 2.3
       to 5.1 fF of wire and settle in 376 ps at tt (commit 10eb484).
   * - At ss, 1.08 V, 105 C the macro bench read back 20 wrong bits of 64,
       all four bits of reads 1, 3, 5, 7 and 15, each reading the opposite
       of what was written (the CI run of commit e8f887a, stopped once
       this was seen; calibrated code 1).
     - SAE is held by the trip latch until precharge has lifted RBL past
       the trip point, and a write ends four delay cells after SAE. With
       a 0.8 um replica precharge and a 0.3 um SAE_N pull-up, SAE fell
       2.6 ns after precharge began, 9.1 ns after the clock edge of a
       write at code 0 (``access_end`` at ss, 1.08 V, 105 C, run by hand
       with a 14 ns clock). A write on the next edge could then find SAE
       still high and end at once.
     - A 4 um replica precharge, a 2 um SAE_N pull-up and a 1.5 um SAE
       pull-down. SAE now falls 1.1 ns after precharge begins, 7.6 ns
       after the edge of that write (same bench and corner).

   * - A code found at 1.32 V, -40 C and held at 1.08 V, 105 C kept only
       0.751 to 0.792 of its split over the five corners (``drift`` bench,
       commit bb2a981), and 0.766 to 0.805 in the model's drift record,
       against the 0.9 that the canary skew row assumed.
     - The canary passes at code 0 at every supply and temperature, because
       the row closes 281 ps after the trip, so the code never moves and the
       split at code 1 follows the cells' current. The ratio is the spread of
       an uncalibrated split, not a drift of the timer against the canary.
     - The skew row is rated with the measured d = 0.751 (at least 97 mV).
       The least split after the move is 564 mV, so no read is at risk. The
       ratio must be measured again once the code lies in its window.
   * - The array footer drawn as one 34 um finger pulled the idle level of
       VSSA at fs_hot down to 0.156 V, under the clamp window of 0.15 to
       0.3 V with no margin (``array_footer`` bench, schematic).
     - In the kit's model a single wide finger leaks about 4.1 nA/um off at
       ff_hot, against 1.4 nA/um for a 2 um finger, and the off footer is
       part of the clamp.
     - 20 fingers of 2/0.13 um as repeated instances.
   * - One short diode could not hold VSSA in its window at every corner:
       with a 0.13 um diode the cold corners sat 60 to 90 mV above ff_hot,
       while ff_hot needs about 0.235 V for the cells to stay within their
       0.19 uA and ss_cold must stay under 0.3 V.
     - A short diode's threshold rises at the cold corners faster than the
       cells' leakage falls.
     - A 0.3/0.13 um diode in parallel with four 0.15/10 um devices in
       series, which conduct more than the short diode when cold.
   * - With a 20 um footer, 17 cells reading lifted VSSA by 38.7 mV at
       ff_hot (DC estimate), against 25 mV.
     - The footer's on-resistance carries the read current of the open row.
     - 40 um (15.5 mV at ff_hot in the ``array_footer`` bench).
   * - The ``array_footer`` bench lost its stored data: every cell sat at
       0.9 V and VSSA at 0.55 V after the operating point.
     - Nodesets on the cells did not survive gmin and source stepping.
     - ``.ic`` on each cell's high node only, so that the low node and VSSA
       settle freely.
   * - The ``array_footer`` bench found no operating point at ss_cold and
       sf_cold, with every stepping method.
     - The control's stacked nodes carry femtoamps at the cold corners.
     - The control is preset in its reset state, and the column periphery,
       whose data-line leakage would also reach the precharge through the
       selected mux leg, is left out of the bench.
   * - In the whole CI run of commit a6430b4 the ``array_footer`` bench
       stopped at every corner with too few nodes on ``lr_control``, and the
       ``access_end`` bench found no operating point at sf_cold (dynamic and
       true gmin stepping, source stepping and the transient operating point
       all failed).
     - The footer bench was written against the control's port list before
       READY became an input, and each change passed its own checks alone.
       The interlocked select drivers added four loops to the control whose
       nodes the operating point could not settle at sf_cold.
     - The footer bench ties READY high, as after calibration, and drops the
       presets of the select decoder that no longer exists; ``access_end``
       presets the select drivers in their reset state (column 0). Both
       benches were rerun at the corners named in the datasheet.
   * - With WDEN taken from WLEN, it still rose 130 to 290 ps before the
       previous column's select fell below 10 % at tt (``access_end``
       sequence, hand run).
     - The select's break path (address flop, inverter, NOR decode and two
       driver stages of long devices) took 0.93 to 1.09 ns from the clock,
       against 0.80 ns for ACT, the delay cell, WLEN and WDEN's buffer.
     - The decode moved into a three-input NAND at the front of each select
       driver, with wide devices on the break path. WDEN now follows the old
       select by 166 ps at tt and 267 ps at ss_cold.
   * - The first interlocked select reached 90 % 1.68 to 1.85 ns after the
       clock at tt, at or after SAE, on a read after a column change
       (scratch deck of the control with its loads).
     - The interlock waited for that slow break, then raised the new select
       through minimum stages.
     - The same redesign. The new select is at 90 % 209 to 254 ps before
       SAE at tt.
   * - An AND of CE with READY ahead of the enable mux raised CE's setup
       time at tt to 0.58 ns, against 0.49 ns without it (``interface``
       bench).
     - Two more stages in front of the capture clock gate.
     - READY acts on the mux's select, which is static during accesses.
   * - Calibration judged a read that was never made: at ss, 1.08 V, -40 C
       and at 105 C the first read of the search started no access, so the
       FSM took the canary latch's old value as a result at code 0. At -40 C
       the latch held 0 and code 0 passed after one real read; at 105 C it
       held 1, code 0 failed unread and code 2 was held. (Calibration
       measures of the ``macro`` deck, run to 270 ns at both points.)
     - The FSM asked for the first read on the edge after the canary write.
       A write holds its wordline four delay cells after SAE, and at RM = 15
       the write's DONE was still high at that edge at both points. The
       control cannot start an access while DONE is high.
     - The FSM asks for no access on the edge after the canary write, so the
       first read comes two cycles after it. The macro bench counts every
       access that the FSM asks for and the control does not start (rows
       ``calibration_accesses`` and ``calibration_accesses_slow_hot``). With
       the new FSM netlist the solver stalled in the benches' clock gates
       at ss_cold and sf_cold, so ``fsm_power`` caps its time step at 0.2 ns
       instead of 1 ns, and ``interface`` caps its reset searches at 0.2 ns
       and ties every node to ground through 1 TOhm.
