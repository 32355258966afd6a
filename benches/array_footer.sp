* lucidread array footer testbench
* =============================================================================
*  array_footer.sp               VSSA idle clamp, return and read rise
* =============================================================================
.include ../netlist/lr_control.sp
.include ../netlist/lr_row_decoder.sp
.include ../netlist/lr_timing_core.sp
.include ../netlist/lr_array.sp

.param vdd=1.2

* -----------------------------------------------------------------------------
*  Supplies
* -----------------------------------------------------------------------------
* Cells with their precharge and the footer on their own supplies, so the
* idle current of cells and footer is its own
vdd     vddm   0 {vdd}
vbench  vddb   0 {vdd}
varray  vdda   0 {vdd}
vfooter vddf   0 {vdd}

* -----------------------------------------------------------------------------
*  Stimulus through kit buffers
* -----------------------------------------------------------------------------
* Two reads of row 0 on the edges at 4 and 14 ns. The array idles at its
* clamp level up to the first edge, which turns the footer on; CE stays high,
* so the footer stays on into the second read. RM = 15 gives the longest row.
vs_clk   s_clk   0 pulse(0 {vdd} 3.9n 0.1n 0.1n 4.9n 10n 2)
xb_clk   clk   s_clk   vddb 0  sg13g2_buf_1
vs_rst   s_rst   0 pwl(0 0 1n 0 1.1n {vdd})
xb_rst   rst_n s_rst   vddb 0  sg13g2_buf_1
vs_ce    s_ce    0 pwl(0 0 2n 0 2.1n {vdd})
xb_ce    ce    s_ce    vddb 0  sg13g2_buf_1
vs_low   s_low   0 0
vs_high  s_high  0 {vdd}
xb_we    we    s_low   vddb 0  sg13g2_buf_1
xb_a0    a0    s_low   vddb 0  sg13g2_buf_1
xb_a1    a1    s_low   vddb 0  sg13g2_buf_1
xb_a2    a2    s_low   vddb 0  sg13g2_buf_1
xb_a3    a3    s_low   vddb 0  sg13g2_buf_1
xb_a4    a4    s_low   vddb 0  sg13g2_buf_1
xb_a5    a5    s_low   vddb 0  sg13g2_buf_1
xb_d0    d0    s_low   vddb 0  sg13g2_buf_1
xb_d1    d1    s_low   vddb 0  sg13g2_buf_1
xb_d2    d2    s_low   vddb 0  sg13g2_buf_1
xb_d3    d3    s_low   vddb 0  sg13g2_buf_1
xb_rm0   rm0   s_high  vddb 0  sg13g2_buf_1
xb_rm1   rm1   s_high  vddb 0  sg13g2_buf_1
xb_rm2   rm2   s_high  vddb 0  sg13g2_buf_1
xb_rm3   rm3   s_high  vddb 0  sg13g2_buf_1

* Calibration finished: the isolation holds the FSM's controls low and READY high
xt_cal    cal    vddm 0  sg13g2_tielo
xt_cal_ce cal_ce vddm 0  sg13g2_tielo
xt_cal_we cal_we vddm 0  sg13g2_tielo
xt_ready  ready  vddm 0  sg13g2_tiehi

* -----------------------------------------------------------------------------
*  Control, decoder and timing core
* -----------------------------------------------------------------------------
xctl  clk rst_n ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 cal cal_ce cal_we ready sae rwl
+     ra2 ra3 ra4 ra5 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n
+     dq0 dq1 dq2 dq3 wlen pch_n wden wden_c rd foot_en vddm 0  lr_control
xdec  ra2 ra3 ra4 ra5 wlen trip rd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+     wl10 wl11 wl12 wl13 wl14 wl15 rwl vddm 0  lr_row_decoder
xtc   rwl rm0 rm1 rm2 rm3 pch_n sae trip vddm 0  lr_timing_core

* -----------------------------------------------------------------------------
*  Footer
* -----------------------------------------------------------------------------
xfooter  foot_en vssa vddf 0  lr_array_footer
xcvssa   vssa 0  cparasitic c=130f

* -----------------------------------------------------------------------------
*  Array columns
* -----------------------------------------------------------------------------
* The 256 array cells in their columns, with precharge and bitline wire
xc0   bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+      wl12 wl13 wl14 wl15 pch_n vdda 0 vssa  lr_column
xc1   bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+      wl12 wl13 wl14 wl15 pch_n vdda 0 vssa  lr_column
xc2   bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+      wl12 wl13 wl14 wl15 pch_n vdda 0 vssa  lr_column
xc3   bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+      wl12 wl13 wl14 wl15 pch_n vdda 0 vssa  lr_column
xc4   bl4 blb4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+      wl12 wl13 wl14 wl15 pch_n vdda 0 vssa  lr_column
xc5   bl5 blb5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+      wl12 wl13 wl14 wl15 pch_n vdda 0 vssa  lr_column
xc6   bl6 blb6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+      wl12 wl13 wl14 wl15 pch_n vdda 0 vssa  lr_column
xc7   bl7 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+      wl12 wl13 wl14 wl15 pch_n vdda 0 vssa  lr_column
xc8   bl8 blb8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+      wl12 wl13 wl14 wl15 pch_n vdda 0 vssa  lr_column
xc9   bl9 blb9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+      wl12 wl13 wl14 wl15 pch_n vdda 0 vssa  lr_column
xc10  bl10 blb10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+      wl12 wl13 wl14 wl15 pch_n vdda 0 vssa  lr_column
xc11  bl11 blb11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+      wl12 wl13 wl14 wl15 pch_n vdda 0 vssa  lr_column
xc12  bl12 blb12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+      wl12 wl13 wl14 wl15 pch_n vdda 0 vssa  lr_column
xc13  bl13 blb13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+      wl12 wl13 wl14 wl15 pch_n vdda 0 vssa  lr_column
xc14  bl14 blb14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+      wl12 wl13 wl14 wl15 pch_n vdda 0 vssa  lr_column
xc15  bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+      wl12 wl13 wl14 wl15 pch_n vdda 0 vssa  lr_column

* Canary bitline, as in lr_canary_column
xkpre   blk blbk pch_n vdda  lr_precharge
xk0     blk blbk wl0   vdda 0 vssa  lr_canary_cell
xk1     blk blbk wl1   vdda 0 vssa  lr_canary_cell
xk2     blk blbk wl2   vdda 0 vssa  lr_canary_cell
xk3     blk blbk wl3   vdda 0 vssa  lr_canary_cell
xk4     blk blbk wl4   vdda 0 vssa  lr_canary_cell
xk5     blk blbk wl5   vdda 0 vssa  lr_canary_cell
xk6     blk blbk wl6   vdda 0 vssa  lr_canary_cell
xk7     blk blbk wl7   vdda 0 vssa  lr_canary_cell
xk8     blk blbk wl8   vdda 0 vssa  lr_canary_cell
xk9     blk blbk wl9   vdda 0 vssa  lr_canary_cell
xk10    blk blbk wl10  vdda 0 vssa  lr_canary_cell
xk11    blk blbk wl11  vdda 0 vssa  lr_canary_cell
xk12    blk blbk wl12  vdda 0 vssa  lr_canary_cell
xk13    blk blbk wl13  vdda 0 vssa  lr_canary_cell
xk14    blk blbk wl14  vdda 0 vssa  lr_canary_cell
xk15    blk blbk wl15  vdda 0 vssa  lr_canary_cell
xckbl   blk  0  cparasitic c=7.7f
xckblb  blbk 0  cparasitic c=7.7f

* SAE and PCH_N carry their wire across the array. The column muxes,
* write drivers and amplifiers are left out: VSSA does not see them, and
* their leakage would reach the array supply through the selected mux leg.
xcsae  sae   0  cparasitic c=10f
xcpch  pch_n 0  cparasitic c=10f

* Stored data: checkerboard in the array, 0 in every canary cell. Only the
* high node of each cell is preset, so the low node settles at VSSA and the
* operating point finds the idle balance of VSSA undisturbed. The nodeset
* on VSSA only guides the operating point.
.ic v(xc0.xb0.qb)={vdd} v(xc0.xb1.q)={vdd} v(xc0.xb2.qb)={vdd} v(xc0.xb3.q)={vdd} v(xc0.xb4.qb)={vdd} v(xc0.xb5.q)={vdd}
.ic v(xc0.xb6.qb)={vdd} v(xc0.xb7.q)={vdd} v(xc0.xb8.qb)={vdd} v(xc0.xb9.q)={vdd} v(xc0.xb10.qb)={vdd} v(xc0.xb11.q)={vdd}
.ic v(xc0.xb12.qb)={vdd} v(xc0.xb13.q)={vdd} v(xc0.xb14.qb)={vdd} v(xc0.xb15.q)={vdd} v(xc1.xb0.q)={vdd} v(xc1.xb1.qb)={vdd}
.ic v(xc1.xb2.q)={vdd} v(xc1.xb3.qb)={vdd} v(xc1.xb4.q)={vdd} v(xc1.xb5.qb)={vdd} v(xc1.xb6.q)={vdd} v(xc1.xb7.qb)={vdd}
.ic v(xc1.xb8.q)={vdd} v(xc1.xb9.qb)={vdd} v(xc1.xb10.q)={vdd} v(xc1.xb11.qb)={vdd} v(xc1.xb12.q)={vdd} v(xc1.xb13.qb)={vdd}
.ic v(xc1.xb14.q)={vdd} v(xc1.xb15.qb)={vdd} v(xc2.xb0.qb)={vdd} v(xc2.xb1.q)={vdd} v(xc2.xb2.qb)={vdd} v(xc2.xb3.q)={vdd}
.ic v(xc2.xb4.qb)={vdd} v(xc2.xb5.q)={vdd} v(xc2.xb6.qb)={vdd} v(xc2.xb7.q)={vdd} v(xc2.xb8.qb)={vdd} v(xc2.xb9.q)={vdd}
.ic v(xc2.xb10.qb)={vdd} v(xc2.xb11.q)={vdd} v(xc2.xb12.qb)={vdd} v(xc2.xb13.q)={vdd} v(xc2.xb14.qb)={vdd} v(xc2.xb15.q)={vdd}
.ic v(xc3.xb0.q)={vdd} v(xc3.xb1.qb)={vdd} v(xc3.xb2.q)={vdd} v(xc3.xb3.qb)={vdd} v(xc3.xb4.q)={vdd} v(xc3.xb5.qb)={vdd}
.ic v(xc3.xb6.q)={vdd} v(xc3.xb7.qb)={vdd} v(xc3.xb8.q)={vdd} v(xc3.xb9.qb)={vdd} v(xc3.xb10.q)={vdd} v(xc3.xb11.qb)={vdd}
.ic v(xc3.xb12.q)={vdd} v(xc3.xb13.qb)={vdd} v(xc3.xb14.q)={vdd} v(xc3.xb15.qb)={vdd} v(xc4.xb0.qb)={vdd} v(xc4.xb1.q)={vdd}
.ic v(xc4.xb2.qb)={vdd} v(xc4.xb3.q)={vdd} v(xc4.xb4.qb)={vdd} v(xc4.xb5.q)={vdd} v(xc4.xb6.qb)={vdd} v(xc4.xb7.q)={vdd}
.ic v(xc4.xb8.qb)={vdd} v(xc4.xb9.q)={vdd} v(xc4.xb10.qb)={vdd} v(xc4.xb11.q)={vdd} v(xc4.xb12.qb)={vdd} v(xc4.xb13.q)={vdd}
.ic v(xc4.xb14.qb)={vdd} v(xc4.xb15.q)={vdd} v(xc5.xb0.q)={vdd} v(xc5.xb1.qb)={vdd} v(xc5.xb2.q)={vdd} v(xc5.xb3.qb)={vdd}
.ic v(xc5.xb4.q)={vdd} v(xc5.xb5.qb)={vdd} v(xc5.xb6.q)={vdd} v(xc5.xb7.qb)={vdd} v(xc5.xb8.q)={vdd} v(xc5.xb9.qb)={vdd}
.ic v(xc5.xb10.q)={vdd} v(xc5.xb11.qb)={vdd} v(xc5.xb12.q)={vdd} v(xc5.xb13.qb)={vdd} v(xc5.xb14.q)={vdd} v(xc5.xb15.qb)={vdd}
.ic v(xc6.xb0.qb)={vdd} v(xc6.xb1.q)={vdd} v(xc6.xb2.qb)={vdd} v(xc6.xb3.q)={vdd} v(xc6.xb4.qb)={vdd} v(xc6.xb5.q)={vdd}
.ic v(xc6.xb6.qb)={vdd} v(xc6.xb7.q)={vdd} v(xc6.xb8.qb)={vdd} v(xc6.xb9.q)={vdd} v(xc6.xb10.qb)={vdd} v(xc6.xb11.q)={vdd}
.ic v(xc6.xb12.qb)={vdd} v(xc6.xb13.q)={vdd} v(xc6.xb14.qb)={vdd} v(xc6.xb15.q)={vdd} v(xc7.xb0.q)={vdd} v(xc7.xb1.qb)={vdd}
.ic v(xc7.xb2.q)={vdd} v(xc7.xb3.qb)={vdd} v(xc7.xb4.q)={vdd} v(xc7.xb5.qb)={vdd} v(xc7.xb6.q)={vdd} v(xc7.xb7.qb)={vdd}
.ic v(xc7.xb8.q)={vdd} v(xc7.xb9.qb)={vdd} v(xc7.xb10.q)={vdd} v(xc7.xb11.qb)={vdd} v(xc7.xb12.q)={vdd} v(xc7.xb13.qb)={vdd}
.ic v(xc7.xb14.q)={vdd} v(xc7.xb15.qb)={vdd} v(xc8.xb0.qb)={vdd} v(xc8.xb1.q)={vdd} v(xc8.xb2.qb)={vdd} v(xc8.xb3.q)={vdd}
.ic v(xc8.xb4.qb)={vdd} v(xc8.xb5.q)={vdd} v(xc8.xb6.qb)={vdd} v(xc8.xb7.q)={vdd} v(xc8.xb8.qb)={vdd} v(xc8.xb9.q)={vdd}
.ic v(xc8.xb10.qb)={vdd} v(xc8.xb11.q)={vdd} v(xc8.xb12.qb)={vdd} v(xc8.xb13.q)={vdd} v(xc8.xb14.qb)={vdd} v(xc8.xb15.q)={vdd}
.ic v(xc9.xb0.q)={vdd} v(xc9.xb1.qb)={vdd} v(xc9.xb2.q)={vdd} v(xc9.xb3.qb)={vdd} v(xc9.xb4.q)={vdd} v(xc9.xb5.qb)={vdd}
.ic v(xc9.xb6.q)={vdd} v(xc9.xb7.qb)={vdd} v(xc9.xb8.q)={vdd} v(xc9.xb9.qb)={vdd} v(xc9.xb10.q)={vdd} v(xc9.xb11.qb)={vdd}
.ic v(xc9.xb12.q)={vdd} v(xc9.xb13.qb)={vdd} v(xc9.xb14.q)={vdd} v(xc9.xb15.qb)={vdd} v(xc10.xb0.qb)={vdd} v(xc10.xb1.q)={vdd}
.ic v(xc10.xb2.qb)={vdd} v(xc10.xb3.q)={vdd} v(xc10.xb4.qb)={vdd} v(xc10.xb5.q)={vdd} v(xc10.xb6.qb)={vdd} v(xc10.xb7.q)={vdd}
.ic v(xc10.xb8.qb)={vdd} v(xc10.xb9.q)={vdd} v(xc10.xb10.qb)={vdd} v(xc10.xb11.q)={vdd} v(xc10.xb12.qb)={vdd} v(xc10.xb13.q)={vdd}
.ic v(xc10.xb14.qb)={vdd} v(xc10.xb15.q)={vdd} v(xc11.xb0.q)={vdd} v(xc11.xb1.qb)={vdd} v(xc11.xb2.q)={vdd} v(xc11.xb3.qb)={vdd}
.ic v(xc11.xb4.q)={vdd} v(xc11.xb5.qb)={vdd} v(xc11.xb6.q)={vdd} v(xc11.xb7.qb)={vdd} v(xc11.xb8.q)={vdd} v(xc11.xb9.qb)={vdd}
.ic v(xc11.xb10.q)={vdd} v(xc11.xb11.qb)={vdd} v(xc11.xb12.q)={vdd} v(xc11.xb13.qb)={vdd} v(xc11.xb14.q)={vdd} v(xc11.xb15.qb)={vdd}
.ic v(xc12.xb0.qb)={vdd} v(xc12.xb1.q)={vdd} v(xc12.xb2.qb)={vdd} v(xc12.xb3.q)={vdd} v(xc12.xb4.qb)={vdd} v(xc12.xb5.q)={vdd}
.ic v(xc12.xb6.qb)={vdd} v(xc12.xb7.q)={vdd} v(xc12.xb8.qb)={vdd} v(xc12.xb9.q)={vdd} v(xc12.xb10.qb)={vdd} v(xc12.xb11.q)={vdd}
.ic v(xc12.xb12.qb)={vdd} v(xc12.xb13.q)={vdd} v(xc12.xb14.qb)={vdd} v(xc12.xb15.q)={vdd} v(xc13.xb0.q)={vdd} v(xc13.xb1.qb)={vdd}
.ic v(xc13.xb2.q)={vdd} v(xc13.xb3.qb)={vdd} v(xc13.xb4.q)={vdd} v(xc13.xb5.qb)={vdd} v(xc13.xb6.q)={vdd} v(xc13.xb7.qb)={vdd}
.ic v(xc13.xb8.q)={vdd} v(xc13.xb9.qb)={vdd} v(xc13.xb10.q)={vdd} v(xc13.xb11.qb)={vdd} v(xc13.xb12.q)={vdd} v(xc13.xb13.qb)={vdd}
.ic v(xc13.xb14.q)={vdd} v(xc13.xb15.qb)={vdd} v(xc14.xb0.qb)={vdd} v(xc14.xb1.q)={vdd} v(xc14.xb2.qb)={vdd} v(xc14.xb3.q)={vdd}
.ic v(xc14.xb4.qb)={vdd} v(xc14.xb5.q)={vdd} v(xc14.xb6.qb)={vdd} v(xc14.xb7.q)={vdd} v(xc14.xb8.qb)={vdd} v(xc14.xb9.q)={vdd}
.ic v(xc14.xb10.qb)={vdd} v(xc14.xb11.q)={vdd} v(xc14.xb12.qb)={vdd} v(xc14.xb13.q)={vdd} v(xc14.xb14.qb)={vdd} v(xc14.xb15.q)={vdd}
.ic v(xc15.xb0.q)={vdd} v(xc15.xb1.qb)={vdd} v(xc15.xb2.q)={vdd} v(xc15.xb3.qb)={vdd} v(xc15.xb4.q)={vdd} v(xc15.xb5.qb)={vdd}
.ic v(xc15.xb6.q)={vdd} v(xc15.xb7.qb)={vdd} v(xc15.xb8.q)={vdd} v(xc15.xb9.qb)={vdd} v(xc15.xb10.q)={vdd} v(xc15.xb11.qb)={vdd}
.ic v(xc15.xb12.q)={vdd} v(xc15.xb13.qb)={vdd} v(xc15.xb14.q)={vdd} v(xc15.xb15.qb)={vdd} v(xk0.qb)={vdd} v(xk1.qb)={vdd}
.ic v(xk2.qb)={vdd} v(xk3.qb)={vdd} v(xk4.qb)={vdd} v(xk5.qb)={vdd} v(xk6.qb)={vdd} v(xk7.qb)={vdd}
.ic v(xk8.qb)={vdd} v(xk9.qb)={vdd} v(xk10.qb)={vdd} v(xk11.qb)={vdd} v(xk12.qb)={vdd} v(xk13.qb)={vdd}
.ic v(xk14.qb)={vdd} v(xk15.qb)={vdd}
.nodeset v(vssa)=0.2

* Control in its reset state. Its stacked nodes carry femtoamps at the cold
* corners, where the operating point did not converge without these presets.
.ic v(xctl.cal_n)={vdd} v(xctl.xenable_mux.s_n)={vdd} v(xctl.xenable_mux.sm)=0 v(xctl.xenable_mux.n0)={vdd}
.ic v(xctl.xenable_mux.m0)=0 v(xctl.xenable_mux.n1)={vdd} v(xctl.xenable_mux.m1)=0 v(xctl.ce_eff)=0
.ic v(xctl.xenable_mux.mx)=0 v(xctl.xwrite_mux.s_n)={vdd} v(xctl.xwrite_mux.sm)=0 v(xctl.xwrite_mux.n0)={vdd}
.ic v(xctl.xwrite_mux.m0)=0 v(xctl.xwrite_mux.n1)={vdd} v(xctl.xwrite_mux.m1)=0 v(xctl.we_eff)=0
.ic v(xctl.xwrite_mux.mx)=0 v(xctl.xwrite_request.y_n)={vdd} v(xctl.xwrite_request.mid)=0 v(xctl.wr_req)=0
.ic v(xctl.xcalwrite_request.y_n)={vdd} v(xctl.xcalwrite_request.mid)=0 v(xctl.calw)=0 v(xctl.xaddress_gate0.y_n)={vdd}
.ic v(xctl.xaddress_gate0.mid)=0 v(xctl.ae0)=0 v(xctl.xaddress_gate1.y_n)={vdd} v(xctl.xaddress_gate1.mid)=0
.ic v(xctl.ae1)=0 v(xctl.xaddress_gate2.y_n)={vdd} v(xctl.xaddress_gate2.mid)=0 v(xctl.ae2)=0
.ic v(xctl.xaddress_gate3.y_n)={vdd} v(xctl.xaddress_gate3.mid)=0 v(xctl.ae3)=0 v(xctl.xaddress_gate4.y_n)={vdd}
.ic v(xctl.xaddress_gate4.mid)=0 v(xctl.ae4)=0 v(xctl.xaddress_gate5.y_n)={vdd} v(xctl.xaddress_gate5.mid)=0
.ic v(xctl.ae5)=0 v(xctl.xcapture_gate.clk_n)={vdd} v(xctl.xcapture_gate.cm)=0 v(xctl.xcapture_gate.l)=0
.ic v(xctl.xcapture_gate.l_n)={vdd} v(xctl.xcapture_gate.lf)=0 v(xctl.xcapture_gate.g_n)={vdd} v(xctl.xcapture_gate.mg)=0
.ic v(xctl.gclk_ce)=0 v(xctl.xdata_gate.clk_n)={vdd} v(xctl.xdata_gate.cm)=0 v(xctl.xdata_gate.l)=0
.ic v(xctl.xdata_gate.l_n)={vdd} v(xctl.xdata_gate.lf)=0 v(xctl.xdata_gate.g_n)={vdd} v(xctl.xdata_gate.mg)=0
.ic v(xctl.gclk_we)=0 v(xctl.xactive_flop.clk_n)={vdd} v(xctl.xactive_flop.cm)=0 v(xctl.xactive_flop.m)=0
.ic v(xctl.xactive_flop.m_n)={vdd} v(xctl.act_rst_n)=0 v(xctl.xactive_flop.mm)=0 v(xctl.xactive_flop.mf)=0
.ic v(xctl.xactive_flop.sp)={vdd} v(xctl.xactive_flop.s)={vdd} v(xctl.xactive_flop.sn)=0 v(xctl.act)=0
.ic v(xctl.xactive_flop.s_f)={vdd} v(xctl.xactive_flop.sm)=0 v(xctl.xwrite_flop.clk_n)={vdd} v(xctl.xwrite_flop.cm)=0
.ic v(xctl.xwrite_flop.m)=0 v(xctl.xwrite_flop.m_n)={vdd} v(xctl.xwrite_flop.mm)=0 v(xctl.xwrite_flop.mf)=0
.ic v(xctl.xwrite_flop.sp)={vdd} v(xctl.xwrite_flop.s)={vdd} v(xctl.xwrite_flop.sn)=0 v(xctl.we_q)=0
.ic v(xctl.xwrite_flop.s_f)={vdd} v(xctl.xwrite_flop.sm)=0 v(xctl.xcalwrite_flop.clk_n)={vdd} v(xctl.xcalwrite_flop.cm)=0
.ic v(xctl.xcalwrite_flop.m)=0 v(xctl.xcalwrite_flop.m_n)={vdd} v(xctl.xcalwrite_flop.mm)=0 v(xctl.xcalwrite_flop.mf)=0
.ic v(xctl.xcalwrite_flop.sp)={vdd} v(xctl.xcalwrite_flop.s)={vdd} v(xctl.xcalwrite_flop.sn)=0 v(xctl.calw_q)=0
.ic v(xctl.xcalwrite_flop.s_f)={vdd} v(xctl.xcalwrite_flop.sm)=0 v(xctl.xaddress_flop0.clk_n)={vdd} v(xctl.xaddress_flop0.cm)=0
.ic v(xctl.xaddress_flop0.m)=0 v(xctl.xaddress_flop0.m_n)={vdd} v(xctl.xaddress_flop0.mm)=0 v(xctl.xaddress_flop0.mf)=0
.ic v(xctl.xaddress_flop0.sp)={vdd} v(xctl.xaddress_flop0.s)={vdd} v(xctl.xaddress_flop0.sn)=0 v(xctl.aq0)=0
.ic v(xctl.xaddress_flop0.s_f)={vdd} v(xctl.xaddress_flop0.sm)=0 v(xctl.xaddress_flop1.clk_n)={vdd} v(xctl.xaddress_flop1.cm)=0
.ic v(xctl.xaddress_flop1.m)=0 v(xctl.xaddress_flop1.m_n)={vdd} v(xctl.xaddress_flop1.mm)=0 v(xctl.xaddress_flop1.mf)=0
.ic v(xctl.xaddress_flop1.sp)={vdd} v(xctl.xaddress_flop1.s)={vdd} v(xctl.xaddress_flop1.sn)=0 v(xctl.aq1)=0
.ic v(xctl.xaddress_flop1.s_f)={vdd} v(xctl.xaddress_flop1.sm)=0 v(xctl.xaddress_flop2.clk_n)={vdd} v(xctl.xaddress_flop2.cm)=0
.ic v(xctl.xaddress_flop2.m)=0 v(xctl.xaddress_flop2.m_n)={vdd} v(xctl.xaddress_flop2.mm)=0 v(xctl.xaddress_flop2.mf)=0
.ic v(xctl.xaddress_flop2.sp)={vdd} v(xctl.xaddress_flop2.s)={vdd} v(xctl.xaddress_flop2.sn)=0 v(xctl.xaddress_flop2.s_f)={vdd}
.ic v(xctl.xaddress_flop2.sm)=0 v(xctl.xaddress_flop3.clk_n)={vdd} v(xctl.xaddress_flop3.cm)=0 v(xctl.xaddress_flop3.m)=0
.ic v(xctl.xaddress_flop3.m_n)={vdd} v(xctl.xaddress_flop3.mm)=0 v(xctl.xaddress_flop3.mf)=0 v(xctl.xaddress_flop3.sp)={vdd}
.ic v(xctl.xaddress_flop3.s)={vdd} v(xctl.xaddress_flop3.sn)=0 v(xctl.xaddress_flop3.s_f)={vdd} v(xctl.xaddress_flop3.sm)=0
.ic v(xctl.xaddress_flop4.clk_n)={vdd} v(xctl.xaddress_flop4.cm)=0 v(xctl.xaddress_flop4.m)=0 v(xctl.xaddress_flop4.m_n)={vdd}
.ic v(xctl.xaddress_flop4.mm)=0 v(xctl.xaddress_flop4.mf)=0 v(xctl.xaddress_flop4.sp)={vdd} v(xctl.xaddress_flop4.s)={vdd}
.ic v(xctl.xaddress_flop4.sn)=0 v(xctl.xaddress_flop4.s_f)={vdd} v(xctl.xaddress_flop4.sm)=0 v(xctl.xaddress_flop5.clk_n)={vdd}
.ic v(xctl.xaddress_flop5.cm)=0 v(xctl.xaddress_flop5.m)=0 v(xctl.xaddress_flop5.m_n)={vdd} v(xctl.xaddress_flop5.mm)=0
.ic v(xctl.xaddress_flop5.mf)=0 v(xctl.xaddress_flop5.sp)={vdd} v(xctl.xaddress_flop5.s)={vdd} v(xctl.xaddress_flop5.sn)=0
.ic v(xctl.xaddress_flop5.s_f)={vdd} v(xctl.xaddress_flop5.sm)=0 v(xctl.xdata_flop0.clk_n)={vdd} v(xctl.xdata_flop0.cm)=0
.ic v(xctl.xdata_flop0.m)=0 v(xctl.xdata_flop0.m_n)={vdd} v(xctl.xdata_flop0.mm)=0 v(xctl.xdata_flop0.mf)=0
.ic v(xctl.xdata_flop0.sp)={vdd} v(xctl.xdata_flop0.s)={vdd} v(xctl.xdata_flop0.sn)=0 v(xctl.xdata_flop0.s_f)={vdd}
.ic v(xctl.xdata_flop0.sm)=0 v(xctl.xdata_flop1.clk_n)={vdd} v(xctl.xdata_flop1.cm)=0 v(xctl.xdata_flop1.m)=0
.ic v(xctl.xdata_flop1.m_n)={vdd} v(xctl.xdata_flop1.mm)=0 v(xctl.xdata_flop1.mf)=0 v(xctl.xdata_flop1.sp)={vdd}
.ic v(xctl.xdata_flop1.s)={vdd} v(xctl.xdata_flop1.sn)=0 v(xctl.xdata_flop1.s_f)={vdd} v(xctl.xdata_flop1.sm)=0
.ic v(xctl.xdata_flop2.clk_n)={vdd} v(xctl.xdata_flop2.cm)=0 v(xctl.xdata_flop2.m)=0 v(xctl.xdata_flop2.m_n)={vdd}
.ic v(xctl.xdata_flop2.mm)=0 v(xctl.xdata_flop2.mf)=0 v(xctl.xdata_flop2.sp)={vdd} v(xctl.xdata_flop2.s)={vdd}
.ic v(xctl.xdata_flop2.sn)=0 v(xctl.xdata_flop2.s_f)={vdd} v(xctl.xdata_flop2.sm)=0 v(xctl.xdata_flop3.clk_n)={vdd}
.ic v(xctl.xdata_flop3.cm)=0 v(xctl.xdata_flop3.m)=0 v(xctl.xdata_flop3.m_n)={vdd} v(xctl.xdata_flop3.mm)=0
.ic v(xctl.xdata_flop3.mf)=0 v(xctl.xdata_flop3.sp)={vdd} v(xctl.xdata_flop3.s)={vdd} v(xctl.xdata_flop3.sn)=0
.ic v(xctl.xdata_flop3.s_f)={vdd} v(xctl.xdata_flop3.sm)=0 v(xctl.xfooter_flop.clk_n)={vdd} v(xctl.xfooter_flop.cm)=0
.ic v(xctl.xfooter_flop.m)=0 v(xctl.xfooter_flop.m_n)={vdd} v(xctl.xfooter_flop.mm)=0 v(xctl.xfooter_flop.mf)=0
.ic v(xctl.xfooter_flop.sp)={vdd} v(xctl.xfooter_flop.s)={vdd} v(xctl.xfooter_flop.sn)=0 v(xctl.xfooter_flop.s_f)={vdd}
.ic v(xctl.xfooter_flop.sm)=0 v(xctl.aq0_n)={vdd} v(xctl.aq1_n)={vdd}
.ic v(xctl.xwordline_delay.n1)={vdd}
.ic v(xctl.xwordline_delay.m1)=0 v(xctl.act_d)=0 v(xctl.xwordline_enable.y_n)={vdd} v(xctl.xwordline_enable.mid)=0
.ic v(xctl.xprecharge_driver.ma)={vdd} v(xctl.xprecharge_driver.mb)={vdd} v(xctl.xprecharge_driver.y_n)={vdd} v(xctl.xsae_write_gate.y_n)={vdd}
.ic v(xctl.xsae_write_gate.mid)=0 v(xctl.sae_w)=0 v(xctl.xsae_delay0.n1)={vdd} v(xctl.xsae_delay0.m1)=0
.ic v(xctl.sae_d0)=0 v(xctl.xsae_delay1.n1)={vdd} v(xctl.xsae_delay1.m1)=0 v(xctl.sae_d1)=0
.ic v(xctl.xsae_delay2.n1)={vdd} v(xctl.xsae_delay2.m1)=0 v(xctl.sae_d2)=0 v(xctl.xsae_delay3.n1)={vdd}
.ic v(xctl.xsae_delay3.m1)=0 v(xctl.sae_d)=0 v(xctl.xdone_mux.s_n)=0 v(xctl.xdone_mux.sm)=0
.ic v(xctl.xdone_mux.n0)={vdd} v(xctl.xdone_mux.m0)=0 v(xctl.xdone_mux.n1)={vdd} v(xctl.xdone_mux.m1)=0
.ic v(xctl.done)=0 v(xctl.xdone_mux.mx)=0 v(xctl.xactive_reset.b)={vdd} v(xctl.xactive_reset.mid)={vdd}
.ic v(xctl.xwrite_enable.y_n)={vdd} v(xctl.xwrite_enable.mid)=0 v(xctl.wden_i)=0 v(xctl.calw_n)={vdd}
.ic v(xctl.xarray_write_enable.y_n)={vdd} v(xctl.xarray_write_enable.mid)=0 v(xctl.xcanary_write_enable.y_n)={vdd} v(xctl.xcanary_write_enable.mid)=0

.control
set noaskquit
option numdgt=7

let vs = @vdd[dc]
let hv = vs / 2
set half = "$&hv"

save v(clk) v(wl0) v(vssa) i(varray) i(vfooter)
let col = 0
while col < 16
  set cn = "$&col"
  let row = 0
  while row < 16
    set rn = "$&row"
    save v(xc{$cn}.xb{$rn}.q) v(xc{$cn}.xb{$rn}.qb)
    let row = row + 1
  end
  let col = col + 1
end
let row = 0
while row < 16
  set rn = "$&row"
  save v(xk{$rn}.q) v(xk{$rn}.qb)
  let row = row + 1
end

tran 5p 22n

* -----------------------------------------------------------------------------
*  Idle level
* -----------------------------------------------------------------------------
* The operating point holds the footer off, so VSSA starts where the cells'
* leakage meets the diodes and the off footer. Level and currents are read
* after the presets are released, before the first edge.
set bad = 0
let clamp_v = -1
let array_charge = 1
let driver_charge = 1
meas tran clamp_v avg v(vssa) from=3.0n to=3.8n
meas tran array_charge integ i(varray) from=3.0n to=3.8n
meas tran driver_charge integ i(vfooter) from=3.0n to=3.8n
if clamp_v < 0
  set bad = 1
end
if array_charge > 0.5
  set bad = 1
end
if driver_charge > 0.5
  set bad = 1
end
let idle_ua = -1e6 * (array_charge + driver_charge) / 0.8e-9
let driver_na = -1e9 * driver_charge / 0.8e-9

* -----------------------------------------------------------------------------
*  Two reads
* -----------------------------------------------------------------------------
let vssa_at_wl = 0
let read_rise = 0
let k = 0
while k < 2
  let te = 3.9e-9 + k * 10e-9
  let tclk = -1
  let twr = -1
  let twf = -1
  meas tran tclk when v(clk)=$half rise=1 td=$&te
  meas tran twr when v(wl0)=$half rise=1 td=$&te
  if tclk < te
    set bad = 1
  end
  if twr < te
    set bad = 1
  end
  meas tran twf when v(wl0)=$half fall=1 td=$&twr
  if twf < twr
    set bad = 1
  end

  * VSSA as the row opens, and its highest point while the row reads
  let at_wl = -1
  let top = -1
  meas tran at_wl find v(vssa) at=$&twr
  meas tran top max v(vssa) from=$&twr to=$&twf
  if at_wl < -0.5
    set bad = 1
  end
  if top < -0.5
    set bad = 1
  end
  if at_wl > vssa_at_wl
    let vssa_at_wl = at_wl
  end
  if top > read_rise
    let read_rise = top
  end

  * The first read follows the idle: return time and gate charge of the footer
  if k = 0
    let clk_to_wl_ns = 1e9 * (twr - tclk)
    let tret = -1
    meas tran tret when v(vssa)=0.05 fall=1 td=$&te
    if tret < te
      set bad = 1
    end
    let footer_return_ns = 1e9 * (tret - tclk)
    let t_on = tclk + 3e-9
    let charge = 1
    meas tran charge integ i(vfooter) from=$&tclk to=$&t_on
    if charge > 0.5
      set bad = 1
    end
    let footer_on_pj = -1e12 * vs * charge
  end
  let k = k + 1
end

if $bad = 1
  echo "ERROR: a measure found no event"
  quit 1
end

* -----------------------------------------------------------------------------
*  Stored data
* -----------------------------------------------------------------------------
* Every cell still holds its preset value at the end: the presets took and
* neither read disturbed a cell
let last = length(time) - 1
let lost = 0
let col = 0
while col < 16
  set cn = "$&col"
  let row = 0
  while row < 16
    set rn = "$&row"
    let stored = v(xc{$cn}.xb{$rn}.q)[last] - v(xc{$cn}.xb{$rn}.qb)[last]
    let parity = (row + col) - 2 * floor((row + col) / 2)
    if parity = 1
      if stored < hv
        let lost = lost + 1
      end
    else
      if stored > -hv
        let lost = lost + 1
      end
    end
    let row = row + 1
  end
  let col = col + 1
end
let row = 0
while row < 16
  set rn = "$&row"
  let stored = v(xk{$rn}.q)[last] - v(xk{$rn}.qb)[last]
  if stored > -hv
    let lost = lost + 1
  end
  let row = row + 1
end
if lost > 0
  echo "ERROR: cells lost their stored value"
  quit 1
end

let vssa_at_wl_mv = 1000 * vssa_at_wl
let read_rise_mv = 1000 * read_rise
print clamp_v idle_ua driver_na vssa_at_wl_mv read_rise_mv clk_to_wl_ns footer_return_ns footer_on_pj
.endc

.end
