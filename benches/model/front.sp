* lucidread model parameters: clock to RWL and wordline
* =============================================================================
*  front.sp                      control, decoder and timer, two reads
* =============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/lr_control.sp
.include @ROOT@/netlist/lr_row_decoder.sp

.param rm0=0 rm1=0 rm2=0 rm3=0
@PARAMS@

* -----------------------------------------------------------------------------
*  Supplies
* -----------------------------------------------------------------------------
vdd    vddm 0 {vdd}
vbench vddb 0 {vdd}

* -----------------------------------------------------------------------------
*  Stimulus through kit buffers
* -----------------------------------------------------------------------------
* Reset until 2 ns, then reads of word 34 (row 8, column 2) at 5 ns and of
* word 0 at 15 ns. Inputs move at the falling clock edge.
vs_clk   s_clk   0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n 2)
xb_clk   clk     s_clk   vddb 0  sg13g2_buf_1
vs_rst_n s_rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
xb_rst_n rst_n   s_rst_n vddb 0  sg13g2_buf_1
vs_ce    s_ce    0 pwl(0 0 0.5n 0 0.6n {vdd} 20n {vdd} 20.1n 0)
xb_ce    ce      s_ce    vddb 0  sg13g2_buf_1
vs_a1    s_a1    0 pwl(0 0 0.5n 0 0.6n {vdd} 10n {vdd} 10.1n 0)
xb_a1    a1      s_a1    vddb 0  sg13g2_buf_1
vs_a5    s_a5    0 pwl(0 0 0.5n 0 0.6n {vdd} 10n {vdd} 10.1n 0)
xb_a5    a5      s_a5    vddb 0  sg13g2_buf_1
vs_low   s_low   0 0
xb_we    we      s_low   vddb 0  sg13g2_buf_1
xb_a0    a0      s_low   vddb 0  sg13g2_buf_1
xb_a2    a2      s_low   vddb 0  sg13g2_buf_1
xb_a3    a3      s_low   vddb 0  sg13g2_buf_1
xb_a4    a4      s_low   vddb 0  sg13g2_buf_1
xb_d0    d0      s_low   vddb 0  sg13g2_buf_1
xb_d1    d1      s_low   vddb 0  sg13g2_buf_1
xb_d2    d2      s_low   vddb 0  sg13g2_buf_1
xb_d3    d3      s_low   vddb 0  sg13g2_buf_1
xb_cal   cal     s_low   vddb 0  sg13g2_buf_1
xb_calce cal_ce  s_low   vddb 0  sg13g2_buf_1
xb_calwe cal_we  s_low   vddb 0  sg13g2_buf_1
vs_rm0   s_rm0   0 {rm0*vdd}
xb_rm0   rm0     s_rm0   vddb 0  sg13g2_buf_1
vs_rm1   s_rm1   0 {rm1*vdd}
xb_rm1   rm1     s_rm1   vddb 0  sg13g2_buf_1
vs_rm2   s_rm2   0 {rm2*vdd}
xb_rm2   rm2     s_rm2   vddb 0  sg13g2_buf_1
vs_rm3   s_rm3   0 {rm3*vdd}
xb_rm3   rm3     s_rm3   vddb 0  sg13g2_buf_1

* -----------------------------------------------------------------------------
*  Control, decoder and timing core
* -----------------------------------------------------------------------------
xcontrol  clk rst_n ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 cal cal_ce cal_we vddm sae rwl
+         ra2 ra3 ra4 ra5 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n
+         dq0 dq1 dq2 dq3 wlen pch_n wden wden_c rd foot_en vddm 0  lr_control
xdecoder  ra2 ra3 ra4 ra5 wlen trip rd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+         wl10 wl11 wl12 wl13 wl14 wl15 rwl vddm 0  lr_row_decoder
xtiming   rwl rm0 rm1 rm2 rm3 pch_n sae trip vddm 0  lr_timing_core

* -----------------------------------------------------------------------------
*  Array loads
* -----------------------------------------------------------------------------
* The array and canary cells on the two rows read, bitlines held at VDD
vbl    vdd_bl 0 {vdd}
xw8_0   vdd_bl vdd_bl wl8 vdd_bl 0 0  lr_bitcell
xw8_1   vdd_bl vdd_bl wl8 vdd_bl 0 0  lr_bitcell
xw8_2   vdd_bl vdd_bl wl8 vdd_bl 0 0  lr_bitcell
xw8_3   vdd_bl vdd_bl wl8 vdd_bl 0 0  lr_bitcell
xw8_4   vdd_bl vdd_bl wl8 vdd_bl 0 0  lr_bitcell
xw8_5   vdd_bl vdd_bl wl8 vdd_bl 0 0  lr_bitcell
xw8_6   vdd_bl vdd_bl wl8 vdd_bl 0 0  lr_bitcell
xw8_7   vdd_bl vdd_bl wl8 vdd_bl 0 0  lr_bitcell
xw8_8   vdd_bl vdd_bl wl8 vdd_bl 0 0  lr_bitcell
xw8_9   vdd_bl vdd_bl wl8 vdd_bl 0 0  lr_bitcell
xw8_10  vdd_bl vdd_bl wl8 vdd_bl 0 0  lr_bitcell
xw8_11  vdd_bl vdd_bl wl8 vdd_bl 0 0  lr_bitcell
xw8_12  vdd_bl vdd_bl wl8 vdd_bl 0 0  lr_bitcell
xw8_13  vdd_bl vdd_bl wl8 vdd_bl 0 0  lr_bitcell
xw8_14  vdd_bl vdd_bl wl8 vdd_bl 0 0  lr_bitcell
xw8_15  vdd_bl vdd_bl wl8 vdd_bl 0 0  lr_bitcell
xw8_k   vdd_bl vdd_bl wl8 vdd_bl 0 0  lr_canary_cell
xw0_0   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw0_1   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw0_2   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw0_3   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw0_4   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw0_5   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw0_6   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw0_7   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw0_8   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw0_9   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw0_10  vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw0_11  vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw0_12  vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw0_13  vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw0_14  vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw0_15  vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw0_k   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_canary_cell

* Precharge gates of 17 columns and the PCH_N wire
xp0     vdd_bl vdd_bl pch_n vddm  lr_precharge
xp1     vdd_bl vdd_bl pch_n vddm  lr_precharge
xp2     vdd_bl vdd_bl pch_n vddm  lr_precharge
xp3     vdd_bl vdd_bl pch_n vddm  lr_precharge
xp4     vdd_bl vdd_bl pch_n vddm  lr_precharge
xp5     vdd_bl vdd_bl pch_n vddm  lr_precharge
xp6     vdd_bl vdd_bl pch_n vddm  lr_precharge
xp7     vdd_bl vdd_bl pch_n vddm  lr_precharge
xp8     vdd_bl vdd_bl pch_n vddm  lr_precharge
xp9     vdd_bl vdd_bl pch_n vddm  lr_precharge
xp10    vdd_bl vdd_bl pch_n vddm  lr_precharge
xp11    vdd_bl vdd_bl pch_n vddm  lr_precharge
xp12    vdd_bl vdd_bl pch_n vddm  lr_precharge
xp13    vdd_bl vdd_bl pch_n vddm  lr_precharge
xp14    vdd_bl vdd_bl pch_n vddm  lr_precharge
xp15    vdd_bl vdd_bl pch_n vddm  lr_precharge
xpk     vdd_bl vdd_bl pch_n vddm  lr_precharge
xcpch   pch_n 0  cparasitic c=10f

* Column muxes and write drivers of the four bits and the canary
xmux0   vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl sel0 sel1 sel2 sel3
+       sel0_n sel1_n sel2_n sel3_n vdd_bl vdd_bl vddm 0  lr_colmux
xmux1   vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl sel0 sel1 sel2 sel3
+       sel0_n sel1_n sel2_n sel3_n vdd_bl vdd_bl vddm 0  lr_colmux
xmux2   vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl sel0 sel1 sel2 sel3
+       sel0_n sel1_n sel2_n sel3_n vdd_bl vdd_bl vddm 0  lr_colmux
xmux3   vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl sel0 sel1 sel2 sel3
+       sel0_n sel1_n sel2_n sel3_n vdd_bl vdd_bl vddm 0  lr_colmux
xwd0    vdd_bl vdd_bl dq0 wden pch_n vddm 0  lr_write_driver
xwd1    vdd_bl vdd_bl dq1 wden pch_n vddm 0  lr_write_driver
xwd2    vdd_bl vdd_bl dq2 wden pch_n vddm 0  lr_write_driver
xwd3    vdd_bl vdd_bl dq3 wden pch_n vddm 0  lr_write_driver
xwdk    vdd_bl vdd_bl 0 wden_c pch_n vddm 0  lr_write_driver

* Amplifiers on SAE, data lines held near precharge 100 mV apart
vdl    dl_src  0 {vdd}
vdlb   dlb_src 0 {vdd-0.1}
xpl0   dl0  0 dl_src  vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xplb0  dlb0 0 dlb_src vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpl1   dl1  0 dl_src  vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xplb1  dlb1 0 dlb_src vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpl2   dl2  0 dl_src  vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xplb2  dlb2 0 dlb_src vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpl3   dl3  0 dl_src  vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xplb3  dlb3 0 dlb_src vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xplk   dlk  0 dl_src  vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xplbk  dlbk 0 dlb_src vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsa0   dl0 dlb0 sae so0 sob0 vddm 0  lr_sense_amp
xsa1   dl1 dlb1 sae so1 sob1 vddm 0  lr_sense_amp
xsa2   dl2 dlb2 sae so2 sob2 vddm 0  lr_sense_amp
xsa3   dl3 dlb3 sae so3 sob3 vddm 0  lr_sense_amp
xsak   dlk dlbk sae sok sobk vddm 0  lr_sense_amp_canary
xcsae  sae 0  cparasitic c=10f

* Output latches on RD, their amplifier inputs held low
xlat0   0 0 rd q0 vddm 0  lr_dout_latch
xlat1   0 0 rd q1 vddm 0  lr_dout_latch
xlat2   0 0 rd q2 vddm 0  lr_dout_latch
xlat3   0 0 rd q3 vddm 0  lr_dout_latch
xlatk   0 0 rd qk vddm 0  lr_dout_latch

* -----------------------------------------------------------------------------
*  Stored data
* -----------------------------------------------------------------------------
.ic v(xw8_0.q)=0 v(xw8_0.qb)={vdd} v(xw8_1.q)=0 v(xw8_1.qb)={vdd} v(xw8_2.q)=0 v(xw8_2.qb)={vdd} v(xw8_3.q)=0 v(xw8_3.qb)={vdd}
.ic v(xw8_4.q)=0 v(xw8_4.qb)={vdd} v(xw8_5.q)=0 v(xw8_5.qb)={vdd} v(xw8_6.q)=0 v(xw8_6.qb)={vdd} v(xw8_7.q)=0 v(xw8_7.qb)={vdd}
.ic v(xw8_8.q)=0 v(xw8_8.qb)={vdd} v(xw8_9.q)=0 v(xw8_9.qb)={vdd} v(xw8_10.q)=0 v(xw8_10.qb)={vdd} v(xw8_11.q)=0 v(xw8_11.qb)={vdd}
.ic v(xw8_12.q)=0 v(xw8_12.qb)={vdd} v(xw8_13.q)=0 v(xw8_13.qb)={vdd} v(xw8_14.q)=0 v(xw8_14.qb)={vdd} v(xw8_15.q)=0 v(xw8_15.qb)={vdd}
.ic v(xw8_k.q)=0 v(xw8_k.qb)={vdd}
.ic v(xw0_0.q)=0 v(xw0_0.qb)={vdd} v(xw0_1.q)=0 v(xw0_1.qb)={vdd} v(xw0_2.q)=0 v(xw0_2.qb)={vdd} v(xw0_3.q)=0 v(xw0_3.qb)={vdd}
.ic v(xw0_4.q)=0 v(xw0_4.qb)={vdd} v(xw0_5.q)=0 v(xw0_5.qb)={vdd} v(xw0_6.q)=0 v(xw0_6.qb)={vdd} v(xw0_7.q)=0 v(xw0_7.qb)={vdd}
.ic v(xw0_8.q)=0 v(xw0_8.qb)={vdd} v(xw0_9.q)=0 v(xw0_9.qb)={vdd} v(xw0_10.q)=0 v(xw0_10.qb)={vdd} v(xw0_11.q)=0 v(xw0_11.qb)={vdd}
.ic v(xw0_12.q)=0 v(xw0_12.qb)={vdd} v(xw0_13.q)=0 v(xw0_13.qb)={vdd} v(xw0_14.q)=0 v(xw0_14.qb)={vdd} v(xw0_15.q)=0 v(xw0_15.qb)={vdd}
.ic v(xw0_k.q)=0 v(xw0_k.qb)={vdd}

* -----------------------------------------------------------------------------
*  Analysis
* -----------------------------------------------------------------------------
.option klu
.tran 0.05n 18n
.save v(clk) v(rwl) v(wl8) v(wl0) v(sae) v(wlen)

* Each read is measured from its own clock edge. At tt, 1.32 V, 105 C RWL
* rises again for about 80 ps after WLEN falls, so a count of RWL edges
* from the start of the run would take that pulse for the next read.
.meas tran clk_rwl_first trig v(clk) val='vdd/2' rise=1 td=4n targ v(rwl) val='vdd/2' rise=1 td=4n
.meas tran rwl_wl_first  trig v(rwl) val='vdd/2' rise=1 td=4n targ v(wl8) val='vdd/2' rise=1 td=4n
.meas tran clk_rwl_second trig v(clk) val='vdd/2' rise=1 td=14n targ v(rwl) val='vdd/2' rise=1 td=14n
.meas tran rwl_wl_second  trig v(rwl) val='vdd/2' rise=1 td=14n targ v(wl0) val='vdd/2' rise=1 td=14n

.end
