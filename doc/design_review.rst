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
       ``bitline_split``). The block bench that shows the latched canary
       result held through the next edge is not built yet (pending).
   * - R2
     - high
     - A lightly loaded canary column split faster than an array column, so
       calibration passed at too small an array split.
     - The canary column carries a dummy 4:1 mux with one leg on, a data line
       with its write driver, the same amplifier and latch. Its pass gate is
       halved by a longer L.
     - Row ``bitline_split`` on the macro bench. The side-by-side bench of
       the canary and one array column is not built yet (pending).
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
     - ``minutes = 60`` on the macro bench, only needed nodes saved, and no
       fault aims at a macro row at every corner.
     - CI wall time in the README. No ``[[fault]]`` entry exists yet
       (pending).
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
       gate and pull-down L grow together.
     - Row ``standby_leakage`` at ff_hot, and the ratio stated on the
       ``lr_bitcell`` schematic.
   * - R10
     - medium
     - Twelve flops clocked every cycle and the ``PCH_N`` load left only 8 %
       under the read energy limit.
     - Input flops gated by CE (data flops also by WE) through
       ``sg13g2_lgcp_1``.
     - Row ``read_energy`` at tt.
