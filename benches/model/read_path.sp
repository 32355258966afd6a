* lucidread model comparison: transistor read path
* =============================================================================
*  read_path.sp                  control, decoder, timer and array
* =============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/lr_control.sp
.include @ROOT@/netlist/lr_row_decoder.sp
.include @ROOT@/netlist/lr_array.sp

* -----------------------------------------------------------------------------
*  Supplies
* -----------------------------------------------------------------------------
* The input buffers and the Q loads sit on their own supply
vdd    vddm 0 {vdd}
vbench vddb 0 {vdd}

* -----------------------------------------------------------------------------
*  Stimulus through kit buffers
* -----------------------------------------------------------------------------
* The calibration domain is left out. CAL, CAL_CE and CAL_WE stay low and
* RM holds the code that the model calibrated to.
@STIMULUS@

* Q loads
xl_q0  ql0 q0 vddb 0  sg13g2_buf_1
xc_q0  q0  0  cparasitic c=10f
xc_ql0 ql0 0  cparasitic c=2f
xl_q1  ql1 q1 vddb 0  sg13g2_buf_1
xc_q1  q1  0  cparasitic c=10f
xc_ql1 ql1 0  cparasitic c=2f
xl_q2  ql2 q2 vddb 0  sg13g2_buf_1
xc_q2  q2  0  cparasitic c=10f
xc_ql2 ql2 0  cparasitic c=2f
xl_q3  ql3 q3 vddb 0  sg13g2_buf_1
xc_q3  q3  0  cparasitic c=10f
xc_ql3 ql3 0  cparasitic c=2f
xc_qk  canary_q 0  cparasitic c=2f

* -----------------------------------------------------------------------------
*  Macro without its calibration domain
* -----------------------------------------------------------------------------
xcontrol  clk rst_n ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 cal cal_ce cal_we vddm sae rwl
+         ra2 ra3 ra4 ra5 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n
+         dq0 dq1 dq2 dq3 wlen pch_n wden wden_c rd foot_en vddm 0  lr_control
xdecoder  ra2 ra3 ra4 ra5 wlen trip rd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+         wl10 wl11 wl12 wl13 wl14 wl15 rwl vddm 0  lr_row_decoder
xtiming   rwl rm0 rm1 rm2 rm3 pch_n sae trip vddm 0  lr_timing_core
xarray    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+         pch_n sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n
+         dq0 dq1 dq2 dq3 wden wden_c sae rd q0 q1 q2 q3 canary_q foot_en vddm 0  lr_array

* -----------------------------------------------------------------------------
*  Power-up state
* -----------------------------------------------------------------------------
* Every storage node starts in the pattern of the macro bench, held for the
* operating point and then released. The output latches start on the
* complement of the first read.
@PRESET@

* -----------------------------------------------------------------------------
*  Analysis
* -----------------------------------------------------------------------------
.option klu
@ANALYSIS@
.save v(clk) v(rwl) v(sae) v(q0) v(q1) v(q2) v(q3)

* -----------------------------------------------------------------------------
*  Measures
* -----------------------------------------------------------------------------
@MEASURES@

.end
