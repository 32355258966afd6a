* lucidread input timing and reset pulse testbench
* =============================================================================
*  interface.sp                  pin setup, hold and reset pulse width
* =============================================================================

.include ../netlist/lr_control.sp
.include ../netlist/lr_row_decoder.sp
.include ../netlist/lr_cal_domain.sp
.include ../netlist/lr_timing_core.sp
.include ../build/rtl/lr_cal_fsm.spice

* -----------------------------------------------------------------------------
*  Run settings
* -----------------------------------------------------------------------------
* Trial offsets (ns) by which an input's edge leads the clock edge (setup)
* or trails it (hold). The control block below sets them, and part selects
* the circuit of a run: 1 the control and its loads, 2 the calibration
* domain, 3 the two together with one word, so none is simulated idle
* beside another.
.param a_setup       = 0   a_hold        = 0   d_setup       = 0   d_hold       = 0
.param ce_setup_rise = 0   ce_setup_fall = 0   ce_hold_rise  = 0   ce_hold_fall = 0
.param we_setup_rise = 0   we_setup_fall = 0   we_hold_rise  = 0   we_hold_fall = 0
.param part = 1
.param reset_at_start = 0  pulse_end = 100  pulse_width = 1
.param late_read = 0

* -----------------------------------------------------------------------------
*  Supplies
* -----------------------------------------------------------------------------
* Control with its loads, calibration domain and bench buffers each on
* their own source
vcontrol vddc 0 {vdd}
vdomain  vddd 0 {vdd}
vbench   vddb 0 {vdd}

* -----------------------------------------------------------------------------
*  Column periphery
* -----------------------------------------------------------------------------
* Bitlines carry their wire and precharge but no cells, since no wordline
* of this bench opens a cell.
.subckt column_periphery SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N
+ D WDEN PCH_N VDD VSS
xpre0  BL0 BLB0 PCH_N VDD  lr_precharge
xpre1  BL1 BLB1 PCH_N VDD  lr_precharge
xpre2  BL2 BLB2 PCH_N VDD  lr_precharge
xpre3  BL3 BLB3 PCH_N VDD  lr_precharge
* 16 rows of 2.4 um on Metal2 at 0.2 fF/um
xcbl0  BL0  VSS  cparasitic c=7.7f
xcblb0 BLB0 VSS  cparasitic c=7.7f
xcbl1  BL1  VSS  cparasitic c=7.7f
xcblb1 BLB1 VSS  cparasitic c=7.7f
xcbl2  BL2  VSS  cparasitic c=7.7f
xcblb2 BLB2 VSS  cparasitic c=7.7f
xcbl3  BL3  VSS  cparasitic c=7.7f
xcblb3 BLB3 VSS  cparasitic c=7.7f
xmux   BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 SEL0 SEL1 SEL2 SEL3
+      SEL0_N SEL1_N SEL2_N SEL3_N DL DLB VDD VSS  lr_colmux
xwd    DL DLB D WDEN PCH_N VDD VSS  lr_write_driver
* 4 columns of 1.8 um and 10 um to the amplifier on Metal3 at 0.2 fF/um
xcdl   DL  VSS  cparasitic c=3.5f
xcdlb  DLB VSS  cparasitic c=3.5f
.ends column_periphery

.if (part == 1)

* -----------------------------------------------------------------------------
*  Control stimulus through kit buffers
* -----------------------------------------------------------------------------
* Ten 5 ns segments, each a reset and one clock edge at 2.55 ns into the
* segment. Inputs take their starting levels as the reset starts, with the
* clock's fall, so the three share their time steps. The input under test
* moves by its trial offset around the edge.
*   1  A and D setup (writes)     2  A and D hold (writes)
*   3  CE setup, rising           4  CE setup, falling
*   5  CE hold, rising            6  CE hold, falling
*   7  WE setup, rising           8  WE setup, falling
*   9  WE hold, rising           10  WE hold, falling
vs_clk   s_clk   0 pulse(0 {vdd} 2.5n 0.1n 0.1n 2.2n 5n)
xb_clk   clk     s_clk   vddb 0 sg13g2_buf_1

vs_rst_n s_rst_n 0 pwl(0 0 1n 0 1.1n {vdd}
+ 4.8n {vdd} 4.9n 0 6n 0 6.1n {vdd}
+ 9.8n {vdd} 9.9n 0 11n 0 11.1n {vdd}
+ 14.8n {vdd} 14.9n 0 16n 0 16.1n {vdd}
+ 19.8n {vdd} 19.9n 0 21n 0 21.1n {vdd}
+ 24.8n {vdd} 24.9n 0 26n 0 26.1n {vdd}
+ 29.8n {vdd} 29.9n 0 31n 0 31.1n {vdd}
+ 34.8n {vdd} 34.9n 0 36n 0 36.1n {vdd}
+ 39.8n {vdd} 39.9n 0 41n 0 41.1n {vdd}
+ 44.8n {vdd} 44.9n 0 46n 0 46.1n {vdd})
xb_rst_n rst_n   s_rst_n vddb 0 sg13g2_buf_1

vs_ce s_ce 0 pwl(0 {vdd}
+ 9.8n {vdd} 9.9n 0
+ {(12.55 - ce_setup_rise - 0.05) * 1n} 0 {(12.55 - ce_setup_rise + 0.05) * 1n} {vdd}
+ {(17.55 - ce_setup_fall - 0.05) * 1n} {vdd} {(17.55 - ce_setup_fall + 0.05) * 1n} 0
+ {(22.55 + ce_hold_rise - 0.05) * 1n} 0 {(22.55 + ce_hold_rise + 0.05) * 1n} {vdd}
+ {(27.55 + ce_hold_fall - 0.05) * 1n} {vdd} {(27.55 + ce_hold_fall + 0.05) * 1n} 0
+ 29.8n 0 29.9n {vdd})
xb_ce ce s_ce vddb 0 sg13g2_buf_1

vs_we s_we 0 pwl(0 {vdd}
+ 9.8n {vdd} 9.9n 0
+ {(32.55 - we_setup_rise - 0.05) * 1n} 0 {(32.55 - we_setup_rise + 0.05) * 1n} {vdd}
+ {(37.55 - we_setup_fall - 0.05) * 1n} {vdd} {(37.55 - we_setup_fall + 0.05) * 1n} 0
+ {(42.55 + we_hold_rise - 0.05) * 1n} 0 {(42.55 + we_hold_rise + 0.05) * 1n} {vdd}
+ {(47.55 + we_hold_fall - 0.05) * 1n} {vdd} {(47.55 + we_hold_fall + 0.05) * 1n} 0)
xb_we we s_we vddb 0 sg13g2_buf_1

* Even address and data bits rise in the A and D segments and odd bits
* fall, so both polarities and every bit are judged together.
vs_ae s_ae 0 pwl(0 0
+ {(2.55 - a_setup - 0.05) * 1n} 0 {(2.55 - a_setup + 0.05) * 1n} {vdd}
+ 4.8n {vdd} 4.9n 0
+ {(7.55 + a_hold - 0.05) * 1n} 0 {(7.55 + a_hold + 0.05) * 1n} {vdd})

vs_ao s_ao 0 pwl(0 {vdd}
+ {(2.55 - a_setup - 0.05) * 1n} {vdd} {(2.55 - a_setup + 0.05) * 1n} 0
+ 4.8n 0 4.9n {vdd}
+ {(7.55 + a_hold - 0.05) * 1n} {vdd} {(7.55 + a_hold + 0.05) * 1n} 0
+ 9.8n 0 9.9n {vdd})
xb_a0 a0 s_ae vddb 0 sg13g2_buf_1
xb_a1 a1 s_ao vddb 0 sg13g2_buf_1
xb_a2 a2 s_ae vddb 0 sg13g2_buf_1
xb_a3 a3 s_ao vddb 0 sg13g2_buf_1
xb_a4 a4 s_ae vddb 0 sg13g2_buf_1
xb_a5 a5 s_ao vddb 0 sg13g2_buf_1

vs_de s_de 0 pwl(0 0
+ {(2.55 - d_setup - 0.05) * 1n} 0 {(2.55 - d_setup + 0.05) * 1n} {vdd}
+ 4.8n {vdd} 4.9n 0
+ {(7.55 + d_hold - 0.05) * 1n} 0 {(7.55 + d_hold + 0.05) * 1n} {vdd}
+ 9.8n {vdd} 9.9n 0
+ 29.8n 0 29.9n {vdd})

vs_do s_do 0 pwl(0 {vdd}
+ {(2.55 - d_setup - 0.05) * 1n} {vdd} {(2.55 - d_setup + 0.05) * 1n} 0
+ 4.8n 0 4.9n {vdd}
+ {(7.55 + d_hold - 0.05) * 1n} {vdd} {(7.55 + d_hold + 0.05) * 1n} 0
+ 29.8n 0 29.9n {vdd})
xb_d0 d0 s_de vddb 0 sg13g2_buf_1
xb_d1 d1 s_do vddb 0 sg13g2_buf_1
xb_d2 d2 s_de vddb 0 sg13g2_buf_1
xb_d3 d3 s_do vddb 0 sg13g2_buf_1

* After READY the isolation gates hold CAL, CAL_CE and CAL_WE low
xt_ready  ready_on   vddc 0 sg13g2_tiehi
xt_cal    cal_off    vddc 0 sg13g2_tielo
xt_cal_ce cal_ce_off vddc 0 sg13g2_tielo
xt_cal_we cal_we_off vddc 0 sg13g2_tielo

* Each segment's reset ends its access, so the replica timer is left out
* and SAE and TRIP stay low.
xt_sae    sae        vddc 0 sg13g2_tielo
xt_trip   trip       vddc 0 sg13g2_tielo

* -----------------------------------------------------------------------------
*  Control and its loads
* -----------------------------------------------------------------------------
xctl  clk rst_n ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 cal_off cal_ce_off cal_we_off ready_on sae rwl
+     ra2 ra3 ra4 ra5 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n
+     dq0 dq1 dq2 dq3 wlen pch_n wden wden_c rd foot_en vddc 0  lr_control

* Row address, WLEN, TRIP and RD into the decoder
xdec  ra2 ra3 ra4 ra5 wlen trip rd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+     wl10 wl11 wl12 wl13 wl14 wl15 rwl vddc 0  lr_row_decoder

* The FSM clock gate on CLK, its rail clamped to ground after READY
xfsm_gate clk 0 fsm_clk_off 0 0  lr_icg

* Column selects, data, WDEN and PCH_N into four bit columns
xcol0 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n dq0 wden pch_n vddc 0  column_periphery
xcol1 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n dq1 wden pch_n vddc 0  column_periphery
xcol2 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n dq2 wden pch_n vddc 0  column_periphery
xcol3 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n dq3 wden pch_n vddc 0  column_periphery

* Canary column and replica bitline precharge on PCH_N
xpre_k   blk  blbk pch_n vddc  lr_precharge
* bitline and data line wire as in lr_array
xcblk    blk  0  cparasitic c=7.7f
xcblbk   blbk 0  cparasitic c=7.7f
xwd_k    dlk dlbk 0 wden_c pch_n vddc 0  lr_write_driver
xcdlk    dlk  0  cparasitic c=3.5f
xcdlbk   dlbk 0  cparasitic c=3.5f
xpre_r0  rbl  rblb pch_n vddc  lr_precharge
xpre_r1  rbl  rblb pch_n vddc  lr_precharge
xpre_r2  rbl  rblb pch_n vddc  lr_precharge
* RBL: 75 fF of MIM and 18 fF of cells and wire in the timing core
xcrbl    rbl  0  cparasitic c=93f

* RD into the five output latches, amplifiers idle
xlat0  0 0 rd q0 vddc 0  lr_dout_latch
xlat1  0 0 rd q1 vddc 0  lr_dout_latch
xlat2  0 0 rd q2 vddc 0  lr_dout_latch
xlat3  0 0 rd q3 vddc 0  lr_dout_latch
xlat4  0 0 rd q4 vddc 0  lr_dout_latch

* PCH_N wire across 17 columns
xcpch  pch_n 0  cparasitic c=10f

.save v(vddc) v(clk) v(ce) v(we) v(a0) v(a1) v(d0) v(d1) v(wlen) v(wden)
.save v(ra2) v(ra3) v(ra4) v(ra5) v(xctl.aq0) v(xctl.aq1) v(dq0) v(dq1) v(dq2) v(dq3)

.elseif (part == 2)

* -----------------------------------------------------------------------------
*  Calibration domain
* -----------------------------------------------------------------------------
* Clock edges at 10 + 10 k ns. The clock passes a kit AND gate before its
* buffer: fed straight from the source, the buffer stopped reset runs at
* ss_cold with a time step too small.
vs_clk_cal   s_clk_cal   0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
vs_run_cal   s_run_cal   0 {vdd}
xb_gate_cal  gated_cal   s_clk_cal s_run_cal vddb 0 sg13g2_and2_1
xb_clk_cal   clk_cal     gated_cal vddb 0 sg13g2_buf_1

* RST_N either rises at 12 ns from a power-on reset or starts high, then
* pulses low
vs_rst_cal s_rst_cal 0 pwl(0 {vdd * (1 - reset_at_start)} 12n {vdd * (1 - reset_at_start)} 12.1n {vdd}
+ {(pulse_end - pulse_width - 0.05) * 1n} {vdd} {(pulse_end - pulse_width + 0.05) * 1n} 0
+ {(pulse_end - 0.05) * 1n} 0 {(pulse_end + 0.05) * 1n} {vdd})
xb_rst_cal rst_cal s_rst_cal vddb 0 sg13g2_buf_1

* The canary reads back its stored 0 at every code
xt_canary canary_q vddb 0 sg13g2_tielo

xdom clk_cal rst_cal canary_q cal cal_ce cal_we rm0 rm1 rm2 rm3 ready cal_fail
+    vddd 0  lr_cal_domain

* A few fF of wire and one kit gate input on every output
xl_cal      ld_cal      cal      vddb 0 sg13g2_inv_1
xl_cal_ce   ld_cal_ce   cal_ce   vddb 0 sg13g2_inv_1
xl_cal_we   ld_cal_we   cal_we   vddb 0 sg13g2_inv_1
xl_ready    ld_ready    ready    vddb 0 sg13g2_inv_1
xl_cal_fail ld_cal_fail cal_fail vddb 0 sg13g2_inv_1
xl_rm0      ld_rm0      rm0      vddb 0 sg13g2_inv_1
xl_rm1      ld_rm1      rm1      vddb 0 sg13g2_inv_1
xl_rm2      ld_rm2      rm2      vddb 0 sg13g2_inv_1
xl_rm3      ld_rm3      rm3      vddb 0 sg13g2_inv_1
xc_cal      cal      0 cparasitic c=5f
xc_cal_ce   cal_ce   0 cparasitic c=5f
xc_cal_we   cal_we   0 cparasitic c=5f
xc_ready    ready    0 cparasitic c=5f
xc_cal_fail cal_fail 0 cparasitic c=5f
xc_rm0      rm0      0 cparasitic c=5f
xc_rm1      rm1      0 cparasitic c=5f
xc_rm2      rm2      0 cparasitic c=5f
xc_rm3      rm3      0 cparasitic c=5f

* State after READY: code 7 held, rail off and clamped
.if (reset_at_start == 0)
.ic v(ready)={vdd}  v(xdom.xtrim_ready.q_n)=0     v(cal_fail)=0 v(xdom.xtrim_fail.q_n)={vdd}
.ic v(rm0)={vdd}    v(xdom.xtrim_rm0.q_n)=0       v(rm1)={vdd}  v(xdom.xtrim_rm1.q_n)=0
.ic v(rm2)={vdd}    v(xdom.xtrim_rm2.q_n)=0       v(rm3)=0      v(xdom.xtrim_rm3.q_n)={vdd}
.ic v(xdom.vdd_cal)=0
.endif

.save v(vddd) v(xdom.vdd_cal) v(rst_cal) v(cal) v(cal_ce) v(cal_we) v(ready) v(cal_fail)
.save v(rm0) v(rm1) v(rm2) v(rm3)

.else

* -----------------------------------------------------------------------------
*  Word behind the whole access path
* -----------------------------------------------------------------------------
* One bit of word 22 (row 5, column 2): its cell, the four bitline pairs of
* its mux, the write driver, amplifier and output latch.
.subckt word_bit WL SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N
+ D WDEN PCH_N SAE RD Q VDD VSS
xpre0  BL0 BLB0 PCH_N VDD  lr_precharge
xpre1  BL1 BLB1 PCH_N VDD  lr_precharge
xpre2  BL2 BLB2 PCH_N VDD  lr_precharge
xpre3  BL3 BLB3 PCH_N VDD  lr_precharge
xcbl0  BL0  VSS  cparasitic c=7.7f
xcblb0 BLB0 VSS  cparasitic c=7.7f
xcbl1  BL1  VSS  cparasitic c=7.7f
xcblb1 BLB1 VSS  cparasitic c=7.7f
xcbl2  BL2  VSS  cparasitic c=7.7f
xcblb2 BLB2 VSS  cparasitic c=7.7f
xcbl3  BL3  VSS  cparasitic c=7.7f
xcblb3 BLB3 VSS  cparasitic c=7.7f
xcell  BL2 BLB2 WL VDD VSS VSS  lr_bitcell
xmux   BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 SEL0 SEL1 SEL2 SEL3
+      SEL0_N SEL1_N SEL2_N SEL3_N DL DLB VDD VSS  lr_colmux
xwd    DL DLB D WDEN PCH_N VDD VSS  lr_write_driver
xsa    DL DLB SAE SO SOB VDD VSS  lr_sense_amp
xlat   SO SOB RD Q VDD VSS  lr_dout_latch
xcdl   DL  VSS  cparasitic c=3.5f
xcdlb  DLB VSS  cparasitic c=3.5f
.ends word_bit

* -----------------------------------------------------------------------------
*  Access stimulus through kit buffers
* -----------------------------------------------------------------------------
* Clock edges at 10 + 10 k ns, gated as in part 2. The word holds 0101
* (D3 to D0). At 10 ns, with READY high and code 7 held, a normal access
* shows that the bench's path works: a write of 1010 when the late access
* is a read, a read that moves Q from its preset 1010 to 0101 when it is a
* write. RST_N is then low from 17.4 to 19.4 ns, and the late access is
* captured at 20 ns, while READY is low and the FSM's rail still wakes.
vs_clk_word  s_clk_word  0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
vs_run_word  s_run_word  0 {vdd}
xb_gate_word gated_word  s_clk_word s_run_word vddb 0 sg13g2_and2_1
xb_clk_word  clk         gated_word vddb 0 sg13g2_buf_1

vs_rst_word s_rst_word 0 pwl(0 {vdd} 17.35n {vdd} 17.45n 0 19.35n 0 19.45n {vdd})
xb_rst_word rst_n s_rst_word vddb 0 sg13g2_buf_1

vs_high_word s_high_word 0 {vdd}
vs_low_word  s_low_word  0 0
vs_we_word   s_we_word   0 pwl(0 {vdd * late_read} 14.95n {vdd * late_read} 15.05n {vdd * (1 - late_read)})
xb_ce  ce  s_high_word vddb 0 sg13g2_buf_1
xb_we  we  s_we_word   vddb 0 sg13g2_buf_1
xb_a0  a0  s_low_word  vddb 0 sg13g2_buf_1
xb_a1  a1  s_high_word vddb 0 sg13g2_buf_1
xb_a2  a2  s_high_word vddb 0 sg13g2_buf_1
xb_a3  a3  s_low_word  vddb 0 sg13g2_buf_1
xb_a4  a4  s_high_word vddb 0 sg13g2_buf_1
xb_a5  a5  s_low_word  vddb 0 sg13g2_buf_1
xb_d0  d0  s_low_word  vddb 0 sg13g2_buf_1
xb_d1  d1  s_high_word vddb 0 sg13g2_buf_1
xb_d2  d2  s_low_word  vddb 0 sg13g2_buf_1
xb_d3  d3  s_high_word vddb 0 sg13g2_buf_1

* The canary reads back its stored 0 at every code
xt_canary_word canary_q vddb 0 sg13g2_tielo

* -----------------------------------------------------------------------------
*  Calibration domain, control, decoder, timer and word
* -----------------------------------------------------------------------------
xdom  clk rst_n canary_q cal cal_ce cal_we rm0 rm1 rm2 rm3 ready cal_fail
+     vddd 0  lr_cal_domain
xl_cal_fail ld_cal_fail cal_fail vddb 0 sg13g2_inv_1
xl_ready    ld_ready    ready    vddb 0 sg13g2_inv_1

xctl  clk rst_n ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 cal cal_ce cal_we ready sae rwl
+     ra2 ra3 ra4 ra5 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n
+     dq0 dq1 dq2 dq3 wlen pch_n wden wden_c rd foot_en vddc 0  lr_control
xdec  ra2 ra3 ra4 ra5 wlen trip rd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+     wl10 wl11 wl12 wl13 wl14 wl15 rwl vddc 0  lr_row_decoder
xtc   rwl rm0 rm1 rm2 rm3 pch_n sae trip vddc 0  lr_timing_core

xbit0 wl5 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n dq0 wden pch_n sae rd q0 vddc 0  word_bit
xbit1 wl5 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n dq1 wden pch_n sae rd q1 vddc 0  word_bit
xbit2 wl5 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n dq2 wden pch_n sae rd q2 vddc 0  word_bit
xbit3 wl5 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n dq3 wden pch_n sae rd q3 vddc 0  word_bit

* Canary write driver on WDEN_C, the canary amplifier on SAE, a kit buffer
* and 10 fF on each Q, PCH_N and SAE wire
xwd_k    dlk dlbk 0 wden_c pch_n vddc 0  lr_write_driver
xcdlk    dlk  0  cparasitic c=3.5f
xcdlbk   dlbk 0  cparasitic c=3.5f
xsa_k    dlk dlbk sae sok sobk vddc 0  lr_sense_amp_canary
xl_q0    ql0 q0 vddb 0 sg13g2_buf_1
xl_q1    ql1 q1 vddb 0 sg13g2_buf_1
xl_q2    ql2 q2 vddb 0 sg13g2_buf_1
xl_q3    ql3 q3 vddb 0 sg13g2_buf_1
xc_q0    q0  0  cparasitic c=10f
xc_q1    q1  0  cparasitic c=10f
xc_q2    q2  0  cparasitic c=10f
xc_q3    q3  0  cparasitic c=10f
xcpch    pch_n 0  cparasitic c=10f
xcsae    sae   0  cparasitic c=10f

* Held state after READY at code 7, control idle, word 0101 stored, Q at
* 0101 before a late read and at 1010 before a late write
.ic v(ready)={vdd}  v(xdom.xtrim_ready.q_n)=0     v(cal_fail)=0 v(xdom.xtrim_fail.q_n)={vdd}
.ic v(rm0)={vdd}    v(xdom.xtrim_rm0.q_n)=0       v(rm1)={vdd}  v(xdom.xtrim_rm1.q_n)=0
.ic v(rm2)={vdd}    v(xdom.xtrim_rm2.q_n)=0       v(rm3)=0      v(xdom.xtrim_rm3.q_n)={vdd}
.ic v(xdom.vdd_cal)=0
.ic v(xctl.act)=0   v(xctl.we_q)=0   v(xctl.calw_q)=0
.ic v(xbit0.xcell.q)={vdd} v(xbit0.xcell.qb)=0     v(xbit1.xcell.q)=0 v(xbit1.xcell.qb)={vdd}
.ic v(xbit2.xcell.q)={vdd} v(xbit2.xcell.qb)=0     v(xbit3.xcell.q)=0 v(xbit3.xcell.qb)={vdd}
.ic v(q0)={vdd * late_read}       v(xbit0.xlat.xb)={vdd * (1 - late_read)}
.ic v(q1)={vdd * (1 - late_read)} v(xbit1.xlat.xb)={vdd * late_read}
.ic v(q2)={vdd * late_read}       v(xbit2.xlat.xb)={vdd * (1 - late_read)}
.ic v(q3)={vdd * (1 - late_read)} v(xbit3.xlat.xb)={vdd * late_read}

.save v(vddc) v(clk) v(rst_n) v(cal) v(ready) v(wlen) v(q0) v(q1) v(q2) v(q3)
.save v(xbit0.xcell.q) v(xbit1.xcell.q) v(xbit2.xcell.q) v(xbit3.xcell.q)

.endif

* -----------------------------------------------------------------------------
*  Analysis
* -----------------------------------------------------------------------------
* rshunt ties every node to ground through 1 TOhm (1 pA at 1 V, nothing
* against the timing measured here), so the FSM's nodes do not float while
* its rail is off. Without it, or with a time step cap of 1 ns in the reset
* searches, the solver stalled in the clock gate (xb_gate_cal) at ss_cold.
.option klu rshunt=1e12

.control
option numdgt=7
set control_steps = 6
set reset_steps = 4

* -----------------------------------------------------------------------------
*  Input setup and hold
* -----------------------------------------------------------------------------
* One transient a step moves all twelve searches at once. By vector index:
*   0 A setup         1 A hold          2 D setup         3 D hold
*   4 CE setup rise   5 CE setup fall   6 CE hold rise    7 CE hold fall
*   8 WE setup rise   9 WE setup fall  10 WE hold rise   11 WE hold fall
* Every search passes at its upper end. A CE or WE hold search on a rising
* edge ends near minus its setup time, so the hold searches reach down to
* -1 ns. The search state lives in the const plot, which every later plot
* sees.
setplot const
compose upper values 1.5 1 1.5 1 1.5 1.5 1 1 1.5 1.5 1 1
let lower = upper - 2
let lower_start = lower
let pin_margin = unitvec(12) * (-99)
let trial_margin = unitvec(12) * (-99)
let verdict = unitvec(12)
let errors = unitvec(3) * 0
set names = ( a_setup a_hold d_setup d_hold ce_setup_rise ce_setup_fall ce_hold_rise ce_hold_fall we_setup_rise we_setup_fall we_hold_rise we_hold_fall )

* One column a segment: expected levels of the even and odd captured bits,
* whether WLEN and WDEN pulse, and the search that each decides (-1 where
* it only checks the bench).
*                   1   2   3   4   5   6   7   8   9  10
set a_even_want = ( 1   0   1   0   0   1   1   1   1   1 )
set a_odd_want  = ( 0   1   1   0   0   1   1   1   1   1 )
set d_even_want = ( 1   0   0   0   0   0   1   0   0   1 )
set d_odd_want  = ( 0   1   0   0   0   0   1   0   0   1 )
set wlen_want   = ( 1   1   1   0   0   1   1   1   1   1 )
set wden_want   = ( 1   1   0   0   0   0   1   0   0   1 )
set a_feeds     = ( 0   1   4   5   6   7  -1  -1  -1  -1 )
set d_feeds     = ( 2   3  -1  -1  -1  -1   8   9  10  11 )
set wlen_feeds  = ( -1  -1   4   5   6   7  -1  -1  -1  -1 )
set wden_feeds  = ( -1  -1  -1  -1  -1  -1   8   9  10  11 )
* the pins and sign of each search's edge; of an even and an odd bit the
* larger offset is kept
set pins        = ( a0  a0  d0  d0  ce  ce  ce  ce  we  we  we  we )
set odd_pins    = ( a1  a1  d1  d1  ce  ce  ce  ce  we  we  we  we )
set signs       = ( -1  1   -1  1   -1  -1  1   1   -1  -1  1   1 )
set segments    = ( 1   2   1   2   3   4   5   6   7   8   9   10 )

alterparam part = 1

repeat $control_steps
  setplot const
  let trial = (upper + lower) / 2
  let verdict = unitvec(12)
  let k = 0
  foreach name $names
    let value = trial[k]
    alterparam $name = $&value
    let k = k + 1
  end
  reset
  tran 10p 49.8n 0 0.5n

  let vmax = vecmax(v(vddc))
  let high = 0.8 * vmax
  let low = 0.2 * vmax
  let half = 0.5 * vmax
  set half = "$&half"

  set segment = 0
  repeat 10
    let next = $segment + 1
    set segment = "$&next"
    let start = 5e-9 * (next - 1)
    let t_check = start + 4.7e-9
    let t_edge = start + 2.5e-9
    let t_end = start + 4.75e-9

    * captured address and data
    let want = $a_even_want[$segment]
    let a_ok = 1
    foreach node xctl.aq0 ra2 ra4
      meas tran level find v($node) at=$&t_check
      let a_ok = a_ok * (want * (level gt high) + (1 - want) * (level lt low))
    end
    let want = $a_odd_want[$segment]
    foreach node xctl.aq1 ra3 ra5
      meas tran level find v($node) at=$&t_check
      let a_ok = a_ok * (want * (level gt high) + (1 - want) * (level lt low))
    end
    let want = $d_even_want[$segment]
    let d_ok = 1
    foreach node dq0 dq2
      meas tran level find v($node) at=$&t_check
      let d_ok = d_ok * (want * (level gt high) + (1 - want) * (level lt low))
    end
    let want = $d_odd_want[$segment]
    foreach node dq1 dq3
      meas tran level find v($node) at=$&t_check
      let d_ok = d_ok * (want * (level gt high) + (1 - want) * (level lt low))
    end

    * WLEN and WDEN after the edge
    let want = $wlen_want[$segment]
    meas tran peak max v(wlen) from=$&t_edge to=$&t_end
    let wlen_ok = want * (peak gt high) + (1 - want) * (peak lt low)
    let want = $wden_want[$segment]
    meas tran peak max v(wden) from=$&t_edge to=$&t_end
    let wden_ok = want * (peak gt high) + (1 - want) * (peak lt low)

    let feeds = $a_feeds[$segment]
    if feeds >= 0
      let verdict[feeds] = verdict[feeds] * a_ok
    else
      let errors[0] = errors[0] + 1 - a_ok
    end
    let feeds = $d_feeds[$segment]
    if feeds >= 0
      let verdict[feeds] = verdict[feeds] * d_ok
    else
      let errors[0] = errors[0] + 1 - d_ok
    end
    let feeds = $wlen_feeds[$segment]
    if feeds >= 0
      let verdict[feeds] = verdict[feeds] * wlen_ok
    else
      let errors[0] = errors[0] + 1 - wlen_ok
    end
    let feeds = $wden_feeds[$segment]
    if feeds >= 0
      let verdict[feeds] = verdict[feeds] * wden_ok
    else
      let errors[0] = errors[0] + 1 - wden_ok
    end
  end

  * offsets at the pins, after the bench buffers
  let k = 0
  foreach name $names
    let index = k + 1
    set pin = $pins[$&index]
    set odd_pin = $odd_pins[$&index]
    let sign = $signs[$&index]
    let segment = $segments[$&index]
    let t_from = 5e-9 * (segment - 1) + 0.5e-9
    let t_clock = -1
    let t_pin = -1
    let t_odd = -1
    meas tran t_clock when v(clk)=$half rise=$&segment
    meas tran t_pin when v($pin)=$half cross=1 td=$&t_from
    meas tran t_odd when v($odd_pin)=$half cross=1 td=$&t_from
    let even_margin = sign * (t_pin - t_clock)
    let odd_margin = sign * (t_odd - t_clock)
    let trial_margin[k] = 0.5e9 * (even_margin + odd_margin + abs(even_margin - odd_margin))
    let errors[0] = errors[0] + (t_pin lt 0) + (t_odd lt 0) + (t_clock lt 0)
    let k = k + 1
  end

  setplot const
  let k = 0
  while k < 12
    if verdict[k] > 0.5
      let upper[k] = trial[k]
      let pin_margin[k] = trial_margin[k]
    else
      let lower[k] = trial[k]
    end
    let k = k + 1
  end
  echo upper $&upper
  echo lower $&lower
end

* -----------------------------------------------------------------------------
*  Reset pulse width
* -----------------------------------------------------------------------------
* Search 0 pulses RST_N in the search phase of a calibration (rail on),
* search 1 after READY with the rail off and clamped, from the held state
* that the .ic lines give. A pulse passes when calibration restarts: CAL_WE
* rises for the canary write within four cycles, and at that moment CAL is
* high, READY and CAL_FAIL are low and RM is 15, the FSM's reset code.
setplot const
let width_upper = unitvec(2) * 2.02
let width_lower = unitvec(2) * 0.1
let width_pin = unitvec(2) * (-99)
let width_trial_pin = unitvec(2) * (-99)
let width_verdict = unitvec(2)

alterparam part = 2

repeat $reset_steps
  setplot const
  let width_trial = (width_upper + width_lower) / 2
  let width_verdict = unitvec(2)
  set case = 0
  repeat 2
    if $case = 0
      alterparam reset_at_start = 1
      alterparam pulse_end = 67
      let t_release = 67e-9
      let t_ready = 64e-9
      let t_stop = 85e-9
    else
      alterparam reset_at_start = 0
      alterparam pulse_end = 17
      let t_release = 17e-9
      let t_ready = 13e-9
      let t_stop = 55e-9
    end
    let width = width_trial[$case]
    alterparam pulse_width = $&width
    reset
    tran 10p $&t_stop 0 0.2n

    let vmax = vecmax(v(vddd))
    let high = 0.8 * vmax
    let low = 0.2 * vmax
    let half = 0.5 * vmax
    set half = "$&half"

    * the state before the pulse: RM at 0 in the search, or code 7 held
    meas tran rm_bit0 find v(rm0) at=$&t_ready
    meas tran rm_bit3 find v(rm3) at=$&t_ready
    meas tran ready_before find v(ready) at=$&t_ready
    if $case = 0
      let errors[1] = errors[1] + (rm_bit0 gt low) + (rm_bit3 gt low) + (ready_before gt low)
    else
      let errors[1] = errors[1] + (rm_bit0 lt high) + (rm_bit3 gt low) + (ready_before lt high)
    end

    * restart, measured only where it happened, since a failed measure
    * voids the run
    let t_write = -1
    meas tran write_peak max v(cal_we) from=$&t_release to=$&t_stop
    if write_peak > $half
      meas tran t_write when v(cal_we)=$half rise=1 td=$&t_release
    end
    let ok = (t_write gt t_release) * (t_write lt t_release + 40e-9)
    if ok > 0
      foreach node rm0 rm1 rm2 rm3 cal
        meas tran level find v($node) at=$&t_write
        let ok = ok * (level gt high)
      end
      foreach node ready cal_fail
        meas tran level find v($node) at=$&t_write
        let ok = ok * (level lt low)
      end
    end
    let width_verdict[$case] = ok

    * pulse width at the pin
    let t_from = t_release - 4e-9
    let t_fall = -1
    let t_rise = -1
    meas tran reset_low min v(rst_cal) from=$&t_from to=$&t_release
    if reset_low < $half
      meas tran t_fall when v(rst_cal)=$half fall=1 td=$&t_from
      meas tran t_rise when v(rst_cal)=$half rise=1 td=$&t_from
    end
    let width_trial_pin[$case] = 1e9 * (t_rise - t_fall) * (t_fall gt 0) * (t_rise gt t_fall)
    echo case $case width $&width ok $&ok
    set case = 1
  end

  setplot const
  let k = 0
  while k < 2
    if width_verdict[k] > 0.5
      let width_upper[k] = width_trial[k]
      let width_pin[k] = width_trial_pin[k]
    else
      let width_lower[k] = width_trial[k]
    end
    let k = k + 1
  end
  echo width_upper $&width_upper
end

* -----------------------------------------------------------------------------
*  Access after a short reset
* -----------------------------------------------------------------------------
* A late write, then a late read, each captured at 20 ns while READY is low
* after a reset that came after READY. Neither may open a row, change the
* stored word or move Q. The case counts as an error as well when it did
* not test that window (READY still high, CAL already high or RST_N low at
* the edge) or when the normal access at 10 ns did not do its part.
alterparam part = 3
set late_names = ( write read )
set word = ( 1 0 1 0 )
set case = 0
repeat 2
  alterparam late_read = $case
  reset
  tran 10p 29.5n 0 0.5n

  let vmax = vecmax(v(vddc))
  let high = 0.8 * vmax
  let low = 0.2 * vmax
  let half = 0.5 * vmax
  set half = "$&half"
  let word_errors = 0

  * the window at the late edge
  let t_edge = -1
  meas tran t_edge when v(clk)=$half rise=2
  let ok = t_edge gt 15e-9
  if ok > 0
    meas tran cal_at find v(cal) at=$&t_edge
    meas tran ready_at find v(ready) at=$&t_edge
    meas tran reset_at find v(rst_n) at=$&t_edge
    meas tran ready_before find v(ready) at=17e-9
    let ok = (cal_at lt low) * (ready_at lt low) * (reset_at gt high) * (ready_before gt high)
  end
  let word_errors = word_errors + 1 - ok

  * the normal access at 10 ns: the write stored 1010, or the read moved
  * Q to 0101
  if $case = 1
    set early_nodes = ( xbit0.xcell.q xbit1.xcell.q xbit2.xcell.q xbit3.xcell.q )
  else
    set early_nodes = ( q0 q1 q2 q3 )
  end
  let index = 0
  foreach node $early_nodes
    let index = index + 1
    let want = $word[$&index] + $case * (1 - 2 * $word[$&index])
    meas tran level find v($node) at=17e-9
    let word_errors = word_errors + 1 - (want * (level gt high) + (1 - want) * (level lt low))
  end

  * nothing after the late edge: no row enable, the word kept, Q held
  let t_from = 20e-9
  if ok > 0
    let t_from = t_edge
  end
  meas tran wlen_peak max v(wlen) from=$&t_from to=29.4e-9
  let word_errors = word_errors + (wlen_peak gt low)
  let index = 0
  foreach node xbit0.xcell.q xbit1.xcell.q xbit2.xcell.q xbit3.xcell.q
    let index = index + 1
    let want = $word[$&index]
    let stored = want + $case * (1 - 2 * want)
    meas tran level find v($node) at=29.4e-9
    let word_errors = word_errors + 1 - (stored * (level gt high) + (1 - stored) * (level lt low))
  end
  let index = 0
  foreach node q0 q1 q2 q3
    let index = index + 1
    let want = $word[$&index]
    meas tran q_max max v($node) from=$&t_from to=29.4e-9
    meas tran q_min min v($node) from=$&t_from to=29.4e-9
    let word_errors = word_errors + 1 - (want * (q_min gt high) + (1 - want) * (q_max lt low))
  end

  let errors[2] = errors[2] + word_errors
  let position = $case + 1
  echo late $late_names[$&position] errors $&word_errors
  set case = 1
end

* -----------------------------------------------------------------------------
*  Figures
* -----------------------------------------------------------------------------
* A search that never passed has no figure, and one that passed only at its
* lower end gives just a bound, so both count as bench errors.
setplot const
let k = 0
while k < 12
  let errors[0] = errors[0] + (pin_margin[k] lt -90) + (upper[k] lt lower_start[k] + 0.05)
  let k = k + 1
end
let k = 0
while k < 2
  let errors[1] = errors[1] + (width_pin[k] lt -90) + (width_upper[k] lt 0.1 + 0.1)
  let k = k + 1
end

let setup_a_ns = pin_margin[0]
let hold_a_ns = pin_margin[1]
let setup_d_ns = pin_margin[2]
let hold_d_ns = pin_margin[3]
let setup_ce_rise_ns = pin_margin[4]
let setup_ce_fall_ns = pin_margin[5]
let hold_ce_rise_ns = pin_margin[6]
let hold_ce_fall_ns = pin_margin[7]
let setup_we_rise_ns = pin_margin[8]
let setup_we_fall_ns = pin_margin[9]
let hold_we_rise_ns = pin_margin[10]
let hold_we_fall_ns = pin_margin[11]
let setup_ce_ns = (pin_margin[4] + pin_margin[5] + abs(pin_margin[4] - pin_margin[5])) / 2
let hold_ce_ns = (pin_margin[6] + pin_margin[7] + abs(pin_margin[6] - pin_margin[7])) / 2
let setup_we_ns = (pin_margin[8] + pin_margin[9] + abs(pin_margin[8] - pin_margin[9])) / 2
let hold_we_ns = (pin_margin[10] + pin_margin[11] + abs(pin_margin[10] - pin_margin[11])) / 2
let setup_ad_ns = (setup_a_ns + setup_d_ns + abs(setup_a_ns - setup_d_ns)) / 2
let setup_cw_ns = (setup_ce_ns + setup_we_ns + abs(setup_ce_ns - setup_we_ns)) / 2
let setup_max_ns = (setup_ad_ns + setup_cw_ns + abs(setup_ad_ns - setup_cw_ns)) / 2
let hold_ad_ns = (hold_a_ns + hold_d_ns + abs(hold_a_ns - hold_d_ns)) / 2
let hold_cw_ns = (hold_ce_ns + hold_we_ns + abs(hold_ce_ns - hold_we_ns)) / 2
let hold_max_ns = (hold_ad_ns + hold_cw_ns + abs(hold_ad_ns - hold_cw_ns)) / 2
let rst_n_low_cal_ns = width_pin[0]
let rst_n_low_ready_ns = width_pin[1]
let rst_n_low_min_ns = (width_pin[0] + width_pin[1] + abs(width_pin[0] - width_pin[1])) / 2
let interface_errors = errors[0] + errors[1] + errors[2]

echo setup_a_ns = $&setup_a_ns
echo hold_a_ns = $&hold_a_ns
echo setup_d_ns = $&setup_d_ns
echo hold_d_ns = $&hold_d_ns
echo setup_ce_rise_ns = $&setup_ce_rise_ns
echo setup_ce_fall_ns = $&setup_ce_fall_ns
echo hold_ce_rise_ns = $&hold_ce_rise_ns
echo hold_ce_fall_ns = $&hold_ce_fall_ns
echo setup_we_rise_ns = $&setup_we_rise_ns
echo setup_we_fall_ns = $&setup_we_fall_ns
echo hold_we_rise_ns = $&hold_we_rise_ns
echo hold_we_fall_ns = $&hold_we_fall_ns
echo setup_ce_ns = $&setup_ce_ns
echo hold_ce_ns = $&hold_ce_ns
echo setup_we_ns = $&setup_we_ns
echo hold_we_ns = $&hold_we_ns
echo setup_max_ns = $&setup_max_ns
echo hold_max_ns = $&hold_max_ns
echo rst_n_low_cal_ns = $&rst_n_low_cal_ns
echo rst_n_low_ready_ns = $&rst_n_low_ready_ns
echo rst_n_low_min_ns = $&rst_n_low_min_ns
echo interface_errors = $&interface_errors
.endc

.end
