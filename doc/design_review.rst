..
   ===========================================================================
    design_review.rst             review findings and the runs that cover them
   ===========================================================================

1. Design review
================

The plan was reviewed before circuit work by hand calculation only. Every
finding was accepted and the plan changed. The table below lists each finding
with the test or run that now covers it. A finding whose test is not built yet
says so, and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - The FSM sampled the canary amplifier directly, which is back in reset
       at the next clock edge, so calibration stopped at code 1 or at 15.
     - The canary amplifier drives its own ``lr_dout_latch``, and the FSM
       samples that latch.
     - Macro bench at every corner (``cal_code``, rows ``calibration`` and
       ``bitline_split``), and row ``canary_latch_hold`` on the
       ``canary_column`` bench at every corner.
   * - R2
     - high
     - A lightly loaded canary column split faster than an array column, so
       calibration passed at too small an array split.
     - The canary column carries a dummy 4:1 mux with one leg on, a data line
       with its write driver, the same amplifier and latch. Its pass gate is
       halved by a longer L.
     - Row ``bitline_split`` on the macro bench, and the side-by-side
       ``canary_column`` bench (``canary_ratio`` at every corner).
   * - R3
     - high
     - Unwritten cells sat at their metastable point in a simulation without
       mismatch, and inflated standby current and read energy.
     - Every storage node of array, canary and replica cells gets an ``.ic``
       in a fixed pattern. The bench counts undecided cells in the standby
       window.
     - Project row ``undecided_cells`` (at most 0, every corner).
   * - R4
     - high
     - A data line left low by a write shared charge with the next bitline
       read through another column select and flipped the read.
     - Data-line precharge and equaliser on ``PCH_N`` in
       ``lr_write_driver``. The bench writes all eight words first and reads
       each one after an access to another column select with opposite data.
     - Rows ``function_tt`` and ``function``, with the access order in
       ``scripts/make_macro_bench.py``.
   * - R5
     - high
     - The macro bench was budgeted at 50 cycles instead of up to 90, near the
       30 minute default time-out, and a fault on a macro row would rerun it
       at five corners.
     - ``minutes = 90`` on the macro bench, only needed nodes saved, and no
       fault aims at a macro row at every corner.
     - CI wall and CPU time printed by ``.ci/run`` and kept in the README.
       The four planted faults aim at LVS of the drawn core, at the short
       ``timing_core`` bench, at the ``sense_offset`` row at tt and at the
       Icarus ``fsm_bench`` (section 2).
   * - R6
     - medium
     - The canary was written at the shortest wordline and failed to write at
       sf_cold, so calibration ended at 15 with ``CAL_FAIL``.
     - The FSM writes the canary at RM = 15 and reads from RM = 0. The canary
       pull-up is weakened with its pass gate, and the bench presets the
       canary to 1.
     - Project row ``canary_write`` at sf_cold, and row ``calibration``.
   * - R7
     - medium
     - The slowest access is at ss, 1.08 V, 105 C, which no locked corner
       reaches, and the guard step was stated for code 0 only.
     - Project rows on the macro bench at ss_cold with ``temp = 105``.
     - Rows ``function_slow_hot``, ``access_time_slow_hot`` and
       ``bitline_split_slow_hot``.
   * - R8
     - medium
     - Writes fire SAE, so the output latch echoed D and a later read of the
       same data never moved Q.
     - The output latch takes the amplifier only while the registered read
       flag ``RD`` is high.
     - Macro bench: every read moves each Q bit (``access_ns`` fails
       otherwise), and each phase has a write followed by a read of other data.
   * - R9
     - medium
     - The standby budget left out the canary and replica cells and the RM
       bank, and its fallback pushed the cell ratio past 2.
     - 288 cells at 1.7 nA or less, the RM bank under the periphery, and pass
       gate and pull-down L grow together. This fix was not made: a longer
       NMOS L leaks more in this kit, so the cells stay at 0.13 um and their
       share of the budget became 0.70 uA (R26).
     - Row ``standby_leakage`` at ff_hot, and the ratio stated on the
       ``lr_bitcell`` schematic.
   * - R10
     - medium
     - Twelve flops clocked every cycle and the ``PCH_N`` load left only 8 %
       under the read energy limit.
     - Input flops gated by CE (data flops also by WE) through
       ``sg13g2_lgcp_1``.
     - Row ``read_energy`` at tt.

2. Review of the first cut and of the revised plan
==================================================

The first cut was reviewed by reading its netlists, benches and logic and by
short block decks, and the revised plan was then reviewed by hand
calculation. The table below lists each finding with the test or run that
now covers it. Where a fix did not reach its target, the row says so and the
figure stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R11
     - high
     - RBL fell to the trip point in about 15 ps, so SAE was the driver's own
       delay and each code moved it by 1.4 to 6 %.
     - 7 um by 7 um MIM on RBL (about 93 fF in all) against 16 cell-sized
       units, so each code step adds at least 2 % and code 15 is over 5
       times code 0. The share of the RBL fall is still about 53 %, not 2/3.
     - ``timing_core`` bench on the extracted core: rows
       ``timing_core_step``, ``timing_core_range`` and
       ``timing_core_rbl_share`` (pending), at every corner, and
       ``timing_core_step`` in the core's own configuration.
   * - R12
     - high
     - The wordline fell 0.86 ns after SAE, so the bitlines ran to ground.
     - On a read SAE opens the wordline driver's header and pulls the
       wordline down at the driver (``lr_wl_header``, ``lr_wl_driver``).
     - Row ``read_energy`` at tt; ``macro.bl_low_mv`` printed.
   * - R13
     - medium
     - The split and the canary skew were rated on the bitlines, while the
       amplifiers sense the data lines.
     - The macro prints the data-line split; ``canary_column`` prints both
       columns' splits and r and k.
     - ``macro.dl_split_mv``, the ``canary_column`` bench, and row
       ``cal_chain_split`` (30 samples at tt, each at least 120 mV).
   * - R14
     - medium
     - Kit cells gave 2.1 uA of the standby current.
     - FSM on a switched rail with a header, clamp, trim register and
       isolation (``lr_cal_domain``); the control rebuilt on own low-leakage
       cells.
     - Row ``standby_leakage`` at ff_hot; ``fsm_power`` rows
       ``fsm_code_held``, ``fsm_rail_off`` and ``fsm_outputs_defined`` at
       every corner.
   * - R15
     - medium
     - The control took 0.87 pJ of the read energy.
     - Own minimum-size flops and clock gate, the ACT flop on the ungated
       clock, and the write-end delay chain reached by SAE on writes only.
     - Row ``read_energy`` at tt.
   * - R16
     - medium
     - The sense-offset row judged only mean + 3 sigma.
     - The row holds both sides, -40 to 40 mV.
     - Row ``sense_offset`` with ``min`` and ``max``.
   * - R17
     - medium
     - The write-margin extractor took a one-point glitch for the flip.
     - The flip must hold to the end of the sweep, or the sweep is refused.
     - ``tests/cases/write_glitch`` in ``tests/test_write_margin.py``.
   * - R18
     - low
     - Documents contradicted the files, and nothing checked the generated
       files against their generators.
     - Documents corrected; ``make generated`` rewrites the macro bench and
       the typed-out schematics, and ``.ci/run`` fails on a difference.
     - The ``git diff`` step of ``.ci/run``.
   * - R19
     - low
     - A first pass at code 15 holds 15 with no guard code and ``CAL_FAIL``
       low.
     - Allowed by the specification, to be stated in the datasheet.
     - Case "pass from 15" of ``tb/lr_cal_fsm_tb.sv``, case ``pass_15`` of
       ``fsm_bench`` around the model, and section 3 of
       ``doc/datasheet.rst``.
   * - R20
     - medium
     - The macro bench took 35 to 55 minutes a corner.
     - Calibration reads once per code, and the bench stops at 600 ns
       instead of 900 ns.
     - CI wall and CPU time printed by ``.ci/run``.
   * - R21
     - high
     - The replica targets put code 0 at a split of 0.55 to 0.85 V.
     - Trip-to-SAE budget of 80 ps at tt, guard at least 4 %, held code 3 to
       13. The chain from the trip point to SAE takes 140 ps at tt on the
       extracted core, so this budget is missed.
     - Rows ``timing_core_trip_to_sae`` (pending) and ``cal_code`` at every
       corner.
   * - R22
     - high
     - Six macro runs would take 210 to 330 CPU-minutes.
     - The FSM reads once per code and repeats only after a good read, and RM
       moves on the sampling edge. READY comes at most 23 edges after the
       first edge that the FSM takes, when no good read goes unconfirmed.
     - ``tb/lr_cal_fsm_tb.sv`` (64 checks, including "ready within 23
       edges"), and the CPU time printed by ``.ci/run``.
   * - R23
     - medium
     - The canary's long-L pass gate let r spread from 0.58 to 0.81.
     - Two array pass gates in series, and two array pull-ups in series.
     - Row ``canary_ratio`` (0.5 to 0.65) on ``canary_column`` at every
       corner; row ``canary_write`` at sf_cold.
   * - R24
     - medium
     - The energy lines could not be met as stated.
     - Wordline reset at its driver by SAE; lines re-budgeted.
     - Row ``read_energy``; ``make power`` breakdown in ``doc/power.rst``.
   * - R25
     - medium
     - With the header off, VDD_CAL would decay only through leakage.
     - An NMOS clamp grounds VDD_CAL after the header is off, break before
       make, and the FSM outputs are isolated.
     - ``fsm_power`` rows at every corner.
   * - R26
     - medium
     - The cell budget assumed that leakage scales with width.
     - Cells 0.70 uA; periphery re-budgeted to 0.27 uA.
     - Row ``standby_leakage`` at ff_hot; ``doc/power.rst``.
   * - R27
     - high
     - The rule script passed two wide lines close together, since its
       spacing check ran between a layer and its own wide part.
     - A space check over the whole layer, kept where either edge runs
       along a wide part.
     - ``tests/test_rule_check.py``: two wide lines on Metal1, Metal2 and
       TopMetal2 and the 10.5 um Metal1 pair, each failing below the rule
       and passing at it; ``rule_check`` bench on the drawn core.
   * - R28
     - high
     - The timer's fixed part (trip gate and SAE chain, 146 ps at tt) left
       the replica only 57 % of RWL to SAE, and SAE carried the wordline
       reset.
     - A trip latch with two branches: the read close at the four row
       selects and the dummy select, and a separate SAE chain into the five
       amplifiers. The close takes 233 ps at tt on the schematic and 281 ps
       on the extracted core, against the 60 ps asked, because it is four stages into fan-outs of five and
       four in a kit whose fan-out-of-four inverter takes 85 ps
       (``doc/failures.rst``).
     - ``timing_core`` bench: rows ``timing_core_trip_to_wl``,
       ``timing_core_trip_to_sae`` and ``timing_core_rbl_share`` (pending
       with their figures), ``timing_core_step`` and
       ``timing_core_range``.
   * - R29
     - high
     - The canary skew came from unequal isolation PMOS, which loaded the
       canary's data line (k 0.54 against 0.69), and held the array at 360
       to 510 mV.
     - Equal isolation on both sides, and a skew leg on SNB that SAE
       enables and SN turns off, so the data line is loaded as the array's.
     - ``canary_column`` prints ``array_k``, ``canary_k`` and ``ratio_r``;
       rows ``cal_chain`` (30 samples) and ``bitline_split_window``.
   * - R30
     - medium
     - Precharge started before a written wordline was off, and RWL stalled
       at mid-rail, because the row select ran from the collapsing WLEN
       rail and PCH_N followed WLEN four stages ahead of the wordline.
     - The row selects take WLEN itself, and PCH_N is the OR of ACT, WLEN
       and RWL, so precharge waits for the replica row.
     - ``access_end`` bench: row ``precharge_overlap`` at every corner.
   * - R31
     - medium
     - On a write after an access to another column, WDEN rose while the
       old column's select was still on, so the write driver pulled the old
       column's bitline and left it low for the new row: a half-select
       disturb. The macro bench checked only the eight words it accessed.
     - Each select driver decodes its own column and turns on only once the
       other three selects are off, and WDEN follows WLEN instead of ACT.
       The macro bench compares every storage node of the array and the
       canary with what the sequence left in it at the end of the run.
     - Row ``disturbed_cells`` at every corner (macro bench); the
       ``access_end`` bench's rows ``timing_core_reopen`` and
       ``precharge_overlap``.
   * - R32
     - medium
     - After a reset that came after READY, the pin CE was live while the
       FSM's rail woke with CAL held low, so a pin write ran at RM = 0.
     - READY gates the pin CE at the select of the enable mux.
     - ``interface`` bench: a write and a read in the cycles after a short
       reset that comes after READY change nothing (row
       ``interface_checks``, every corner).
   * - R33
     - high
     - Standby missed its limit, most of it in the cells: one cell leaks
       2.33 nA at ff_hot with its source at VSS.
     - The array and canary cells take their source from VSSA, which a
       footer of 20 fingers of 2 um ties to VSS from the clock edge that
       captures CE high until the edge that samples CE low. In idle a diode
       clamp holds VSSA near 0.2 V. The replica column stays on VSS.
     - Row ``standby_leakage`` at ff_hot; rows ``vssa_clamp``,
       ``vssa_at_wordline`` and ``vssa_read_rise`` (``array_footer``
       bench, every corner); the hold SNM goals at sf_cold and fs_hot
       (``hold_snm`` bench, 200 samples); ``disturbed_cells``.
   * - R34
     - medium
     - Read energy missed its limit, most of it in the unselected columns'
       swing and in RBL running to ground.
     - The row closes from the trip, RBL's units and load are halved
       together, and SAE drives only the amplifiers.
     - Row ``read_energy`` at tt (pending); ``make power`` breakdown in
       ``doc/power.rst``.
   * - R35
     - high
     - With the row closed before SAE, k rises to about 0.9, so a skew set
       for the old k leaves the worst sample under 120 mV.
     - The skew is set from the rule with k measured at SAE, and the canary
       amplifier gets its own offset row.
     - Rows ``canary_offset`` (30 samples at tt) and ``cal_chain``;
       ``canary_column`` prints both shares.
   * - R36
     - high
     - The energy budget booked the wordline reset's gate as a saving while
       it moved onto the trip branch, and left out the footer.
     - The reset drives the four row selects and the dummy select, not 20
       drivers and headers.
     - Row ``read_energy`` at tt; ``make power`` breakdown.
   * - R37
     - high
     - Precharge lifted RBL back past the trip, so the row could reopen and
       SAE fire twice.
     - The trip sets a latch that clears only with PCH_N low and RBL
       restored; precharge waits for WLEN, the row select and RWL.
     - ``access_end`` bench (row ``timing_core_reopen`` at every corner)
       and the ``timing_core`` bench's ``reopen_count`` at every code.
   * - R38
     - high
     - A code found at one supply and temperature and held at another loses
       split, which the skew rule did not carry.
     - The drift record and the drift bench measure d, the worst ratio of
       the split after a move to the split at calibration, and the canary
       skew row is rated with it (d = 0.751, so s at least 97 mV).
     - ``make record-drift`` (``doc/records/drift.txt``); ``drift`` bench,
       row ``drift_split`` at every corner; row ``canary_skew``.
   * - R39
     - medium
     - VSSA settles at the clamp only through the cells' leakage, about
       1 us at ff_hot, while the bench averaged standby 30 to 50 ns after
       CE fell, and no read after a long idle was run.
     - The footer turns off at the first edge that samples CE low. The
       macro bench idles 1.5 us, averages standby over the last 100 ns of
       the idle and then reads one word of each row group. Retention at the
       cold corners, where VSSA settles over milliseconds, rests on the
       hold SNM at the highest clamp level.
     - Rows ``standby_leakage`` and ``standby_settled`` at ff_hot; the
       function rows, which count the reads after the idle; the hold SNM
       goals.
   * - R40
     - medium
     - At the slow corners the canary write at RM 15 outlasted the next
       edge, whose search read never started.
     - The FSM asks for no access on that edge.
     - Rows ``calibration_accesses`` and ``calibration_accesses_slow_hot``;
       the FSM testbench.

2. Planted faults
=================

Each fault below is a patch under ``signoff/faults/`` that ``signoff run``
applies to a copy of the project. Each is a slip that a designer could
make, and each must fail the check named beside it.

.. list-table::
   :header-rows: 1
   :widths: 28 42 30

   * - Patch
     - Slip
     - Caught by
   * - ``timing_core_enable_swap``
     - The weight-1 pull-down unit of the drawn core wired to EN1.
     - LVS of ``lr_timing_core``
   * - ``timing_core_unit_on_en2``
     - One weight-8 pull-down unit wired to EN2, in the schematic that the
       layout script follows.
     - Row ``timing_core_step`` of ``lr_timing_core``
   * - ``sense_amp_latch_width``
     - The right-hand latch NMOS of ``lr_sense_amp`` drawn 1.0 um wide
       instead of 1.2 um.
     - Row ``sense_offset`` (30 samples at tt)
   * - ``fsm_no_guard``
     - The FSM holds the passing code itself, with no guard code.
     - Row ``fsm_bench`` (Icarus, around the model)

The two circuit faults also move the model's parameters, which the
``model`` bench makes from block runs. Both were run through that bench at
tt on a patched copy of the project, outside CI:

* ``timing_core_unit_on_en2`` moves the replica slew per code
  (``rbl_slew_v_per_ns``) at codes 4 to 11. Codes 4 to 7 run 5 to 8 %
  slower and codes 8 to 11 run 8 to 14 % faster, so the slew rises from
  code 7 (2.370 V/ns) to code 8 (2.562 V/ns) where it should fall (2.563 to
  2.370 V/ns without the fault). The model reports that the replica does
  not slow from code 7 to 8, and its held code falls from 7 to 6.
* ``sense_amp_latch_width`` moves the amplifier's nominal input offset
  from -0.1 to 21.6 mV (``benches/sense_offset.sp`` with nominal devices),
  and the ``sense_offset`` row over 30 samples reads 49.0 mV at mean plus
  3 sigma against 40 mV. The model's ``sense_offset_mean_mv`` over its
  eight seeds moves from -3.2 to 15.2 mV and its sigma from 12.8 to
  13.3 mV.
