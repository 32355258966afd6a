..
   ===========================================================================
    datasheet.rst                 lucidread 256-bit SRAM macro datasheet
   ===========================================================================

##############################################
lucidread, 64 x 4 self-timed SRAM for SG13G2
##############################################

1. Description
==============

lucidread is a 256-bit synchronous single-port SRAM hard macro for the IHP
SG13G2 process, built on sg13_lv MOS only. It stores 64 words of 4 bits in
16 rows by 16 columns behind a 4:1 column mux, and runs from 1.08 to 1.32 V
and from -40 to 105 C with a 100 MHz clock.

Every read is self-timed. A replica bitline, discharged through a pull-down
bank whose strength is set by a 4-bit code RM, sets a trip latch. The latch
closes the selected row at its row select and fires the sense enable (SAE)
through its own buffer chain.
At start-up a calibration FSM writes a 0 into a canary column whose cells
carry half an array cell's read current and whose sense amplifier is skewed
against that 0. It raises RM from 0 until the canary reads correctly twice,
adds one guard code and holds the result until the next reset. The macro
therefore sets its own sense timing at every process, supply and temperature.

Every figure in this datasheet names its run and its view. "Schematic"
means the leaf cells from their xschem netlists and the levels above from
hand-written SPICE with estimated wire loads. "Extracted core" means that
the drawn timing core is simulated from its extracted layout (capacitance
only) inside that schematic. "Model" means the timed real-number model of
section 9.

The signal flow of one access is shown below.

.. code-block:: text

    CLK RST_N CE WE A[5:0] D[3:0]
      |    |   |  |    |      |
    +-v----v---v--v----v------v--+      RM[3:0]  +-----------------------------+
    | lr_control: input flops,   |<--------------| lr_cal_domain: trim latches |
    | cycle start, PCH_N, WLEN,  |  CAL, CAL_CE  | and isolation on VDD;       |
    | WDEN, self-timed end       |-------------->| lr_cal_fsm on VDD_CAL,      |
    +--+---------+---------+-----+  CANARY_Q     | switched off after READY    |
       | A[5:2]  | WLEN    | A[1:0], WDEN, D     +-----------------------------+
    +--v-------+ |  +------v------------------------------------------+
    | lr_row_  | |  | 16 columns: precharge, 16 cells, 4:1 mux        |
    | decoder  |-+->| -> 4 x (write driver, sense amplifier, latch)   |--> Q[3:0]
    | row close| |  | canary column: weak cells, skewed amplifier ----|--> CANARY_Q
    | by TRIP  | |  +------------------------^------------------------+
    +----^-----+ | RWL                       | SAE
         | TRIP+-v---------------------------+--+
         +-----| lr_timing_core (drawn): replica |
               | column, RM bank, trip latch,    |
               | SAE driver                      |
               +---------------------------------+

2. Pins
=======

The pins are listed below. Every input is sampled on the rising edge of CLK.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - Clock, 100 MHz
   * - RST_N
     - in
     - Asynchronous reset, low active. Calibration starts when it rises
   * - CE
     - in
     - Access enable
   * - WE
     - in
     - 1 writes D, 0 reads to Q
   * - A[5:0]
     - in
     - A[5:2] selects the row, A[1:0] the column
   * - D[3:0]
     - in
     - Write data
   * - Q[3:0]
     - out
     - Read data, held until the next read
   * - READY
     - out
     - Calibration finished. Accesses before it are ignored
   * - CAL_FAIL
     - out
     - No code passed; RM holds 15
   * - RM[3:0]
     - out
     - The held code, for test
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

3. Operation
============

The operation on each rising CLK edge is listed below. While READY is low
the FSM owns the access controls, so CE and WE are ignored.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 70

   * - CE
     - WE
     - READY
     - Operation
   * - 0
     - x
     - 1
     - No operation. Q holds
   * - 1
     - 0
     - 1
     - Read of word A to Q, valid one access time after the edge
   * - 1
     - 1
     - 1
     - Write of D to word A. Q holds
   * - x
     - x
     - 0
     - Ignored (calibration or reset)

On a read, precharge is released at the edge, and the selected wordline and the
replica wordline RWL rise together. When the replica bitline crosses the
trip gate's threshold, the trip latch closes the selected row and RWL at
their row selects, and a separate buffer chain fires SAE into the four
sense amplifiers and the canary amplifier. The output latches take the
result. Precharge resumes only once WLEN is low and the wordline and RWL are
below 0.1 V, and the latch keeps the row closed while precharge restores the
replica bitline. A write holds its wordline for four delay cells after SAE.
Its write enable follows the wordline enable, and a column select turns on
only once the other three are off, so a write never reaches the bitline of
the column accessed before it. Q changes only on reads.

The sources of the array and canary cells form one net, VSSA. A footer of
40 um ties VSSA to VSS from the clock edge that samples CE high, stays on
across consecutive accesses, and turns off at the first edge that samples
CE low. In idle the cells' own leakage lifts VSSA until a diode clamp holds
it, at 0.18 to 0.25 V over the corners, which cuts the cells' leakage to
about a third. The first access after an idle needs no extra cycle: the
footer brings VSSA back within 50 mV of VSS about 0.4 ns after the edge at
ff_hot, while the wordline reaches half of VDD 0.7 ns after it. The replica
column stays on VSS.

READY low also blocks the pin CE, so an access during calibration or in the
cycles after a reset, while the FSM's rail wakes, is ignored.

After power-up or a reset, the calibration runs by itself:

1. RST_N low clears RM, READY and CAL_FAIL and switches the FSM's rail on.
2. After RST_N rises, the FSM sets RM to 15 and writes 0 into the canary
   cell of row 0. It asks for no access on the next edge, because at the
   slow corners the write at RM = 15 is still running there.
3. It sets RM to 0 and reads row 0 once per cycle. A failed read moves RM up
   by one. A good read is repeated once at the same code.
4. At the first code that reads the canary correctly twice, it holds that
   code plus one (the guard code) and raises READY. The trim register keeps
   RM, READY and CAL_FAIL, and the FSM's rail is switched off.
5. If code 15 fails, RM holds 15 and CAL_FAIL rises, one edge before READY.

A pass found first at code 15 holds 15 with no guard code, and CAL_FAIL
stays low. The macro then reads with the longest timer it has, and nothing
signals that the guard is missing.

With code 15 held, after a first pass at 15 or with CAL_FAIL high, a write
can outlast its clock cycle. A write holds its wordline four delay cells
after SAE, and the control starts no access while the write's DONE is high.
The canary write at RM = 15 ends (DONE low) 12.2 ns after its edge at ss,
1.08 V, -40 C and 12.3 ns after it at 105 C, and 9.4 and 9.7 ns after it
at sf, 1.08 V, -40 C and fs, 1.08 V, 105 C (section 6). At ss, 1.08 V, an
access on the edge after a write at code 15 is therefore not started, and
nothing flags it; a system that may hold code 15 must leave CE low on the
edge after each write.

4. Timing
=========

4.1 Timing diagram
------------------

A write followed by a read is drawn below. Inputs must be stable from the
setup time before the rising CLK edge to the hold time after it.

.. code-block:: text

            +----+    +----+    +----+    +----+
    CLK  ---+    +----+    +----+    +----+    +----
              tsu|th
    CE   ====X=======X=========X==================
    WE   ====X==1====X====0====X==================
    A    ====X==a1===X===a2====X==================
    D    ====X==d1===X=========X==================
                               |<- tacc ->|
    Q    ==========================old===X==(a2)==
    READY ---------------------------------------- (high after calibration)

4.2 Timing parameters
---------------------

The timing parameters are listed below, as the worst over the five
sign-off corners. Setup and hold come from the ``interface`` bench
(``benches/interface.sp``, schematic): ``lr_control`` with its real next
stages (row decoder, column muxes, write drivers, precharge, output
latches) and every input and CLK through a kit buffer. Each is found by
bisection on the input edge in six steps over a 2 ns bracket, so it is
resolved to 31 ps, for both edges of every A and D bit. The shortest RST_N
low time comes from the calibration domain with the synthesised FSM, in
four steps (120 ps), for a reset during calibration and one after READY.
The same bench checks that a write and a read in the cycles after a short
reset that comes after READY change neither the word nor Q. A negative
setup or hold time means that the input may change that long
after (setup) or before (hold) the CLK edge.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - Parameter
     - Min
     - Max
     - Note
   * - Clock period
     - 10 ns
     -
     - the only period characterised
   * - Setup, CE
     -
     - 0.55 ns
     - ss, 1.08 V, -40 C, CE rising
   * - Setup, WE
     -
     - 0.65 ns
     - ss, 1.08 V, -40 C, WE rising
   * - Setup, A
     -
     - 0.12 ns
     - ss, 1.08 V, -40 C
   * - Setup, D
     -
     - -0.02 ns
     - tt
   * - Hold, CE
     -
     - -0.01 ns
     - tt, CE falling
   * - Hold, WE
     -
     - -0.01 ns
     - tt, WE falling
   * - Hold, A
     -
     - 0.05 ns
     - sf, 1.08 V, -40 C
   * - Hold, D
     -
     - 0.14 ns
     - ss, 1.08 V, -40 C
   * - Access, CLK to Q
     -
     - 2.92 ns
     - ss, 1.08 V, 105 C (section 5)
   * - RST_N low
     - 1.18 ns
     -
     - ss, 1.08 V, -40 C, reset during calibration
   * - Calibration, RST_N rising to READY
     -
     - 24 CLK edges
     - READY rises on edge f + 8 for a first pass at code f, on edge 22
       when no code passes, counted from the first edge that the FSM
       takes; each good read that its repeat does not confirm adds one
       edge. At the slow corners an edge that follows RST_N's rise
       closely may not be taken, and READY then comes one edge later

The figures at each corner are listed below (interface bench, schematic,
whole CI run of commit 87543a1, before the trip latch). The setup, hold and
reset figures above come from the same run. The whole CI run of commit
9d99caf met both interface rows again (every search found its edge, and the
largest hold time at ff, 1.32 V, 105 C is within 0.1 ns), and its figures
were not copied here.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Figure (ns)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Setup, CE
     - 0.390
     - 0.551
     - 0.293
     - 0.423
     - 0.520
   * - Setup, WE
     - 0.454
     - 0.649
     - 0.356
     - 0.517
     - 0.585
   * - Setup, A
     - 0.078
     - 0.117
     - 0.075
     - 0.081
     - 0.084
   * - Setup, D
     - -0.018
     - -0.043
     - -0.020
     - -0.046
     - -0.043
   * - Hold, A
     - 0.021
     - 0.046
     - 0.020
     - 0.047
     - 0.019
   * - Hold, D
     - 0.083
     - 0.141
     - 0.053
     - 0.110
     - 0.111
   * - RST_N low, during calibration
     - 0.698
     - 1.179
     - 0.580
     - 0.942
     - 0.819
   * - RST_N low, after READY
     - 0.338
     - 0.460
     - 0.340
     - 0.340
     - 0.580

Note that the hold time of D is positive at every corner. The data flops
are clocked behind the write clock gate, so D must be held until the gated
clock arrives. A kit flop (``sg13g2_dfrbpq_1``) that launches D on the same
edge takes at least 0.106 ns from CLK to Q in the kit's fast Liberty, which
leaves about 50 ps at ff, 1.32 V, 105 C for clock skew in the macro's
favour. A design whose clock reaches the macro later than that must add
hold delay in front of D. The row ``input_hold_fast`` holds the largest
hold time at ff, 1.32 V, 105 C to 0.1 ns.

The calibration time follows from the FSM, with the edges counted from the
first edge that it takes after RST_N rises: RM = 15, the canary write and
the edge with no access after it take four edges, each code up to the first
pass takes one read, the passing code two, and READY follows two edges
after the last read. The FSM's reset is released through the gate that
waits for its rail, later than RST_N, which is why the first edge after
RST_N may be missed (the note in the table above). In the macro bench,
where RST_N rises about 3 ns before the first edge, every corner took that
edge and READY rose on edge 8, for a first pass at code 0 (section 6). A reset that lasts one clock cycle restarts calibration with
margin at every corner.

5. Electrical characteristics
=============================

The characteristics at the five sign-off corners and at the slowest point
(ss, 1.08 V, 105 C) are listed below. They come from the macro testbench
(``benches/macro.sp``) of the whole CI run of commit acc7ad0 (schematic,
extracted core). The bench calibrates, writes checkerboard and its inverse
to eight words covering every row group and column select, and reads each
back. It then stops the clock for 1.5 us and reads one word of each row
group, so the first access after a long idle is checked. The split is the
smallest bitline split at SAE over the twenty reads, the data-line split
the same at the amplifier inputs, and the access time the largest CLK to Q
over them. The read energy is the mean over the sixteen consecutive reads,
and the standby current that of the whole macro with CLK stopped and CE
low, averaged over the last 100 ns of the idle.

.. list-table::
   :header-rows: 1
   :widths: 22 8 11 12 11 12 12

   * - Corner
     - Code
     - Split (mV)
     - Data-line split (mV)
     - Access (ns)
     - Read energy (pJ)
     - Standby (uA)
   * - tt, 1.2 V, 27 C
     - 1
     - 636.5
     - 424.0
     - 1.793
     - 1.615
     - 0.011
   * - ss, 1.08 V, -40 C
     - 1
     - 664.5
     - 374.7
     - 2.855
     - 1.306
     - 0.002
   * - ff, 1.32 V, 105 C
     - 1
     - 565.5
     - 419.9
     - 1.288
     - 2.013
     - 0.693
   * - sf, 1.08 V, -40 C
     - 1
     - 545.7
     - 379.6
     - 2.244
     - 1.295
     - 0.003
   * - fs, 1.08 V, 105 C
     - 1
     - 621.2
     - 372.7
     - 2.323
     - 1.322
     - 0.164
   * - ss, 1.08 V, 105 C
     - 1
     - 579.1
     - 375.2
     - 2.931
     - 1.307
     - 0.019

Every corner read back with 0 bit errors, including the four reads after
the idle, and CAL_FAIL stayed low. No cell was undecided during the idle,
and every one of the 272 array and canary cells held at the end of the run
what the sequence had left in it. The limits of the specification are
120 mV of split, 4.5 ns of access (3 ns as a stretch goal), 1 uA of standby
at ff, 1.32 V, 105 C, and 1.2 pJ of read energy at tt. One of them is
missed: the read energy at tt is 1.61 pJ against 1.2 pJ. The row closes
from the replica's trip, but 281 ps after it, so calibration holds code 1
and the array split stays near 640 mV at tt. It stands as an open row in
``signoff/pending``, with three recorded attempts in ``doc/failures.rst``
and a breakdown by block in ``doc/power.rst``.

5.1 Standby and retention
-------------------------

The standby figure is taken in the settled idle state. With the footer off,
VSSA rises through the cells' own leakage and settles where the clamp
carries that leakage. The macro bench gives the levels below at the end of
its 1.5 us idle (same CI run).

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Corner
     - VSSA (mV)
     - Move over the last 200 ns (mV)
     - Standby (uA)
   * - tt, 1.2 V, 27 C
     - -8.9
     - 1.50
     - 0.011
   * - ss, 1.08 V, -40 C
     - -20.3
     - 0.08
     - 0.002
   * - ff, 1.32 V, 105 C
     - 247.1
     - 5.47
     - 0.693
   * - sf, 1.08 V, -40 C
     - -19.0
     - 0.27
     - 0.003
   * - fs, 1.08 V, 105 C
     - 135.9
     - 10.38
     - 0.164
   * - ss, 1.08 V, 105 C
     - -0.0
     - 2.19
     - 0.019

At ff, 1.32 V, 105 C, where the standby limit applies, VSSA settles at
247 mV within the idle and moves 5.5 mV over its last 200 ns, against the
10 mV of the ``standby_settled`` row. The standby current there is
0.69 uA against 1 uA, down from 1.14 uA with the cells' source on VSS. At
fs, 1.08 V, 105 C VSSA is still rising at the end of the idle, and at the
cold corners and at tt it stays near VSS, or slightly below it after the
footer's gate couples it down, because the cells leak too little to lift
it within microseconds. There it settles only over milliseconds. The clamp
levels that each corner reaches in the end come from the ``array_footer``
bench (section 7), and retention at the clamp is rated by the hold SNM at
the highest of them, so the cold corners rest on that row rather than on
the macro bench.

The first access after an idle is an ordinary access. The footer turns on
at the clock edge that samples CE high, and at ff, 1.32 V, 105 C VSSA was
3.6 mV above VSS when the first wordline after the idle reached half of
VDD (macro bench, same run). The footer's gate costs about 0.12 pJ each
time it turns on at tt (``array_footer`` bench), paid once after an idle
cycle and not in the read energy above, which is taken over consecutive
accesses.

6. Calibration
==============

The macro testbench holds code 1 at every sign-off corner and at ss,
1.08 V, 105 C (whole CI run of commit acc7ad0, schematic, extracted core):
the canary reads correctly twice at code 0, so the search passes through
no failing code, and READY rises on edge 8. Every access that the FSM asks
for, the canary write and each read of the search, starts in its own cycle
at every corner (rows ``calibration_accesses`` and
``calibration_accesses_slow_hot``). The canary write at RM = 15 ends, with
DONE low, after the times below, and the FSM's edge with no access leaves
it two cycles.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Canary write ends (ns)
     - Lost accesses
   * - tt, 1.2 V, 27 C
     - 7.33
     - 0
   * - ss, 1.08 V, -40 C
     - 12.17
     - 0
   * - ff, 1.32 V, 105 C
     - 5.37
     - 0
   * - sf, 1.08 V, -40 C
     - 9.37
     - 0
   * - fs, 1.08 V, 105 C
     - 9.72
     - 0
   * - ss, 1.08 V, 105 C
     - 12.31
     - 0

The row closes from the replica's trip, but the close takes 281 ps at tt,
and with the bitlines falling at about 1.45 mV/ps that alone leaves more
split than the canary needs. The held code therefore lies
under the 3 to 13 of its row, and the split at 546 to 664 mV over the
corners lies above the 300 mV of its window row. Both rows stand open in
``signoff/pending``.

The canary amplifier has its own offset row: over 30 fixed-seed samples at
tt its input offset has a sigma of 5.5 mV against 6.7 mV, and its mean,
105.9 mV, is the skew that the canary must overcome (``canary_offset``
bench, whole CI run of commit 7b6def2). The rule for
the skew is s at least o + 120 mV x (r k) at its largest / d, where d is
the worst ratio of the split after a move of supply and temperature to the
split at calibration (below). With o at 20 mV, r k at 0.48 and d at 0.751
it asks 97 mV.

The records over every process corner, supply and temperature
(``make record-codes``, ``doc/records/codes.txt``) and the figure below
come from commit 87543a1, before the trip latch, when the code lay between
4 and 9 at all 45 points. They were not rerun for this circuit.

.. image:: lucidread_access.png

With mismatch, the calibration chain bench (canary column, one array
column and the timing core, 30 fixed-seed samples at tt, schematic,
extracted core; whole CI run of commit 7b6def2) held code 1 in every
sample, with an array bitline split at SAE of 662 to 779 mV against the
120 mV limit.

A code found at start-up is held while supply and temperature move. The
drift record (``make record-drift``, ``doc/records/drift.txt``, the model on
block runs of commit 18fd038, schematic, extracted core) holds code 1 at
all 45 points of five processes, three supplies and three temperatures, so
the code never moves and only the split at that code follows supply and
temperature. The worst ratio d of the split after a move to the split at
calibration is 0.766 to 0.805 over the processes, always for a code found
at 1.32 V, -40 C and used at 1.08 V, 105 C. The ``drift`` testbench
searches at both ends of that diagonal on the canary column, one array
column and the timing core, and reads each found code at the other end.
Its results at commit bb2a981 (schematic, extracted core) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 24 22

   * - Corner
     - Code at each end
     - Split at 1.32 V, -40 C (mV)
     - Split of that code at 1.08 V, 105 C (mV)
     - Ratio
   * - tt
     - 1, 1
     - 807.0
     - 624.7
     - 0.774
   * - ss
     - 1, 1
     - 834.9
     - 657.8
     - 0.788
   * - ff
     - 1, 1
     - 773.1
     - 586.9
     - 0.759
   * - sf
     - 1, 1
     - 751.3
     - 564.1
     - 0.751
   * - fs
     - 1, 1
     - 835.2
     - 661.1
     - 0.792

Every read returned its data, and the least split, 564 mV at sf, lies far
above the 120 mV of the ``drift_split`` row. Because the canary passes at
code 0 at both ends, the ratios show how the uncalibrated split follows
supply and temperature rather than a drift of the timer against the canary.
The skew rule above takes the smallest ratio, and the ratio must be measured
again once the code lies in its window of 3 to 13.

7. Cell and amplifier margins
=============================

The margins of the bitcell, the canary cell and the sense amplifier are
listed below. They come from the whole CI run of commit 87543a1 (schematic,
fixed-seed mismatch samples). Read SNM and write margin involve no trim.

.. list-table::
   :header-rows: 1
   :widths: 34 22 14 14 16

   * - Margin
     - Condition
     - Mean
     - Sigma
     - Result
   * - Read SNM (butterfly), 200 samples
     - tt, 1.08 V, 105 C
     - 146.4 mV
     - 11.15 mV
     - mean - 4 sigma 101.8 mV (limit 50 mV, stretch 70 mV)
   * - Write margin (bitline flip voltage), 200 samples
     - tt, 1.08 V, -40 C
     - 400.4 mV
     - 23.57 mV
     - mean - 4 sigma 306.1 mV (limit 80 mV)
   * - Canary cell write margin, nominal
     - sf, 1.08 V, -40 C
     - 319.6 mV
     - not run
     - limit 80 mV
   * - Sense amplifier input offset, 30 samples
     - tt, 1.2 V, 27 C
     - -3.0 mV
     - 10.7 mV
     - mean - 3 sigma -35.2 mV, mean + 3 sigma 29.2 mV (limit 40 mV)
   * - Hold SNM at VSSA = 253 mV, 200 samples
     - sf, 1.08 V, -40 C
     - 343.8 mV
     - 7.76 mV
     - mean - 4 sigma 312.7 mV (project limit 100 mV)
   * - Hold SNM at VSSA = 253 mV, 200 samples
     - fs, 1.08 V, 105 C
     - 314.0 mV
     - 8.24 mV
     - mean - 4 sigma 281.0 mV (project limit 100 mV)

The hold SNM rows come from the ``hold_snm`` bench of the whole CI run of
commit a6430b4 (schematic): the cell with its wordline off, its bitlines at
VDD and its source at 253 mV, the highest idle level of VSSA that the
``array_footer`` bench found over the corners (ff_hot). They set retention
at the clamped source, and at the cold corners, where VSSA settles over
milliseconds, retention rests on them alone. The margin is about three
times the limit because a cell on hold has no pass-gate current against
it, so its margin is set by the gain of its inverters over the 0.83 V
left across it. The clamp level, and with it the margin, is chosen for
standby.

The idle source is characterised by the ``array_footer`` bench: the footer,
its clamp and driver, the real control, decoder and timing core, and all
272 cells with checkerboard data, reading row 0 after an idle. Its figures,
from the whole CI run of commit 3d24deb (schematic, extracted core), are
listed below. The idle level is the operating point with the
footer off, and VSSA at the wordline is its level when the first wordline
after the idle reaches half of VDD.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - Corner
     - Idle VSSA (V)
     - VSSA at the wordline (mV)
     - Rise during a read (mV)
     - Cells and footer in idle (uA)
   * - tt, 1.2 V, 27 C
     - 0.181
     - 1.08
     - 11.0
     - 0.0026
   * - ss, 1.08 V, -40 C
     - 0.227
     - 0.25
     - 7.6
     - 0.0001
   * - ff, 1.32 V, 105 C
     - 0.253
     - 3.62
     - 15.5
     - 0.1903
   * - sf, 1.08 V, -40 C
     - 0.225
     - 0.37
     - 8.4
     - 0.0007
   * - fs, 1.08 V, 105 C
     - 0.207
     - 1.57
     - 10.7
     - 0.0534

The footer is 40 um, 20 fingers of 2 um, so 17 reading cells lift VSSA by
at most 16 mV against the 25 mV of its row. It is on about 0.4 ns after the
clock edge at ff_hot and 0.8 ns at ss_cold, well before the wordline, so
VSSA at the wordline stays under 4 mV against 50 mV. That margin is set by
the control's clock-to-wordline path, not by the footer. The clamp is a
0.3/0.13 um diode in parallel with four 0.15/10 um devices in series, which
hold VSSA between 0.18 and 0.26 V over the corners, inside the window of
0.15 to 0.3 V.

The read butterfly and the write sweep of sample 1 are shown below, drawn
by ``make plots`` from the whole CI run of commit 38eaf9e, whose margins
are the same.

.. image:: lucidread_butterfly.png

.. image:: lucidread_write_sweep.png

The read-failure estimate of the model is listed below (``make
record-failures``, ``doc/records/failures.txt``). Each of 1000 fixed-seed
draws gives every array cell, the canary cell and every amplifier its own
mismatch, calibrates, and writes and reads checkerboard and its inverse on
all 64 words. The spreads come from block runs with mismatch at tt
(schematic): the read current of 100 array and canary cells, and the input
offset of 100 amplifiers. The timing and splits come from the ``model``
bench's block runs at tt.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Reads, failed reads
     - 128000, 0
   * - Failures per read, 95 % upper bound, reads taken as independent
     - 2.3e-5
   * - Draws with a failed read, 95 % upper bound
     - 0 of 1000, 3.0e-3
   * - Held codes over the draws
     - 3 to 10 (7 in 364 draws)
   * - Array cell read current, sigma
     - 5.6 %
   * - Canary cell read current, sigma
     - 4.2 %
   * - Amplifier offset, mean and sigma
     - -0.6 mV, 10.7 mV

No read failed. The bound is set by the number of draws, not by the
design: the data-line split at the held code is about 330 mV at tt, about
30 sigma of the amplifier's offset, so a failure would need the chain to
hold a far shorter timer than any draw gave.

8. Replica timer
================

The replica timer's figures at code 7, and its range over the codes, are
listed below (``timing_core`` bench, extracted core, whole CI run of commit
9d99caf). The delay runs from RWL at half-rail to the wordline below
half-rail, the trip from RBL's crossing of the trip gate's switching point.

.. list-table::
   :header-rows: 1
   :widths: 24 15 15 15 15 16

   * - Corner
     - Code 0 (ps)
     - Code 15 (ps)
     - Trip to wordline (ps)
     - RBL share (%)
     - Smallest step (%)
   * - tt, 1.2 V, 27 C
     - 449
     - 2228
     - 281
     - 49.8
     - 2.19
   * - ss, 1.08 V, -40 C
     - 781
     - 4524
     - 495
     - 50.8
     - 2.48
   * - ff, 1.32 V, 105 C
     - 298
     - 1434
     - 193
     - 48.3
     - 2.30
   * - sf, 1.08 V, -40 C
     - 595
     - 3292
     - 383
     - 49.5
     - 2.39
   * - fs, 1.08 V, 105 C
     - 564
     - 2829
     - 356
     - 49.7
     - 2.31

Code 15 is 4.8 to 5.8 times code 0, and every code step adds at least 2.1 %.
The close from the trip takes 281 ps at tt against the 60 ps of its row,
and SAE rises within 15 ps of it, so the replica's fall is about half of
RWL to the wordline's reset. The close is four stages (trip gate, read
close, row select, wordline driver) into fan-outs of five and four, and a
fan-out-of-four inverter takes 85 ps in this process at tt. These rows stand
open in ``signoff/pending``. The figure below is from the earlier circuit
(commit 38eaf9e), in which SAE ended the timer, and was not redrawn.

.. image:: lucidread_timer.png

9. Timed model
==============

The timed real-number model ``model/lucidread_model.sv`` has the macro's
pins and runs in Icarus Verilog (``iverilog -g2012``). It contains the
calibration FSM's RTL itself, the trim register and the canary, so
calibration, the guard code and CAL_FAIL behave as in the circuit. Its real
parameters are read from a text file (``+params=FILE``), which the ``model``
bench (``scripts/model_bench.py``) writes from block runs at the corner
being simulated. A read at code c follows the equations below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Quantity
     - Equation
   * - RWL rise
     - t(CLK) + ``clk_to_rwl_ns``
   * - SAE rise
     - t(RWL) + ``rwl_to_sae_ns[c]``
   * - Row close (from the trip)
     - t(RWL) + ``rwl_to_close_ns[c]``
   * - Bitline split at SAE
     - ``bl_slew_mv_per_ns[c]`` x (min(``rwl_to_close_ns[c]``,
       ``rwl_to_sae_ns[c]``) - ``rwl_to_wl_ns``)
   * - Data-line split
     - ``dl_share[c]`` x bitline split
   * - Array bit read right
     - data-line split above the amplifier's offset (``sense_offset_mean_mv``,
       spread by ``sense_offset_sigma_mv`` in a mismatch draw)
   * - Canary read passes
     - ``canary_ratio[c]`` x data-line split above ``canary_skew_mv`` plus
       the canary amplifier's own offset
   * - Q changes
     - t(SAE) + ``sae_to_q_ns``, so the access time is ``clk_to_rwl_ns`` +
       ``rwl_to_sae_ns[c]`` + ``sae_to_q_ns``

The block runs behind each parameter are listed below. Each is a plain
ngspice deck in ``benches/model/`` that the bench fills in with the corner's
models and the cells' netlists (schematic, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Block run
     - Parameters
   * - Timing core, one array column and the canary column, one read at each
       of the 16 codes
     - ``rwl_to_sae_ns``, ``rwl_to_close_ns``, ``rbl_slew_v_per_ns``
       (replica slew to the trip latch's switching point, per code),
       ``bl_slew_mv_per_ns``, ``dl_share``, ``canary_ratio``
   * - Control, decoder and timing core, two reads
     - ``clk_to_rwl_ns``, ``rwl_to_wl_ns``
   * - SAE driver from TRIP, amplifier, output latch and the Q load
     - ``sae_to_q_ns``
   * - Canary amplifier in its column, bisection
     - ``canary_skew_mv``
   * - Both amplifiers, bisection over fixed seeds 1 to 8
     - ``sense_offset_mean_mv``, ``sense_offset_sigma_mv``,
       ``canary_offset_sigma_mv``

The model is compared with a short transistor read path in the same run:
control, decoder, timing core and array without the FSM, with RM from a
bench source at the code that the model picked, a write and two reads. At tt the model gives 1.791 ns from CLK to Q at
code 1 and the transistor read path 1.779 ns, an error of 0.69 % against
the 10 % limit (``model`` bench, whole CI run of commit 7b6def2,
schematic, extracted core). Its pieces agree within 7 ps: CLK to
RWL 0.987 ns, RWL to SAE 0.478 ns, SAE to Q 0.325 ns in the model against
0.987, 0.471 and 0.321 ns in the transistor path. The agreement is close
because the model adds the same three pieces that the transistor path
runs through, each measured in a block run with its real loads. The
largest part of the residual, 7 ps, is in RWL to SAE.

The per-code data-line share and canary ratio matter. The share rises from
0.68 to 1.0 over the codes at tt, and the canary's data-line split grows by
only 11 to 13 mV a code near its pass, so one mean share moved the model's
pass by two codes.

10. Layout
==========

The timing core (replica column, RM pull-down bank with its enable
inverters, RBL precharge, trip latch and SAE driver) is drawn in Magic under
the kit's ordinary logic rules, is DRC clean, matches its schematic in LVS
(87 devices, 10 ports), and covers 2175.6 um2 (whole CI run of commit
7b6def2). The rest of the
macro is not drawn. It is shown below (``make picture``).

.. image:: lr_timing_core.png

11. Noise
=========

No noise figure is given. ngspice has no periodic noise analysis, and its
devices are silent in a transient run, so the noise of a clocked sense
amplifier can only be estimated from a ``.noise`` run at a frozen bias
point. No such estimate has been made. The read margins above rest on the
amplifier's static input offset, and the data-line split at the calibrated
code (259 mV at the least, ss, 1.08 V, -40 C) is eight times the offset's
3-sigma figure.

12. Not characterised
=====================

The following are not characterised:

* Area, wiring and parasitics of everything but the timing core, which is
  the only part drawn. Every other block is simulated from its schematic
  with estimated wire loads.
* Noise (section 11).
* Power-up with a ramping supply and RST_N held low. The benches start with
  the supply up.
* Clock frequencies other than 100 MHz, and clock duty cycles other than
  50 %.
* Mismatch in the whole macro. Mismatch is run on the cells, the
  amplifiers and the calibration chain, and the read-failure record of
  section 7 combines them in the model.
* Ageing, electromigration and latch-up, beyond the own rule script's
  check of substrate-tie distance on the drawn core.
