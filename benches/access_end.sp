* lucidread end-of-access testbench
* =============================================================================
*  access_end.sp                 row close, SAE and precharge order
* =============================================================================
.include ../netlist/lr_control.sp
.include ../netlist/lr_row_decoder.sp
.include ../netlist/lr_timing_core.sp

.param vdd=1.2

* -----------------------------------------------------------------------------
*  Supplies
* -----------------------------------------------------------------------------
vdd    vddm   0 {vdd}
vbench vddb   0 {vdd}
vbl    vdd_bl 0 {vdd}

* -----------------------------------------------------------------------------
*  Stimulus through kit buffers
* -----------------------------------------------------------------------------
* A write and a read of the same word at codes 0, 7 and 15, on the clock
* edges at 19 to 89 ns. Rows 0 and 4 alternate with column selects 0 and 1,
* and RM moves while the bank is precharged. The 14 ns period leaves room
* for code 15 at the slow corners, where a write outlasts 10 ns; this bench
* checks the order of the end of an access, not the cycle time.
vs_clk   s_clk   0 pulse(0 {vdd} 5n 0.1n 0.1n 6.9n 14n 7)
xb_clk   clk   s_clk   vddb 0  sg13g2_buf_1
vs_rst   s_rst   0 pwl(0 0 2n 0 2.1n {vdd})
xb_rst   rst_n s_rst   vddb 0  sg13g2_buf_1
vs_ce    s_ce    0 pwl(0 0 12n 0 12.1n {vdd} 96n {vdd} 96.1n 0)
xb_ce    ce    s_ce    vddb 0  sg13g2_buf_1
vs_we    s_we    0 pwl(0 0 12n 0 12.1n {vdd} 26n {vdd} 26.1n 0 40n 0 40.1n {vdd} 54n {vdd} 54.1n 0
+ 68n 0 68.1n {vdd} 82n {vdd} 82.1n 0)
xb_we    we    s_we    vddb 0  sg13g2_buf_1
vs_word  s_word  0 pwl(0 0 40n 0 40.1n {vdd} 68n {vdd} 68.1n 0)
xb_a0    a0    s_word  vddb 0  sg13g2_buf_1
xb_a4    a4    s_word  vddb 0  sg13g2_buf_1
vs_low   s_low   0 0
vs_high  s_high  0 {vdd}
xb_a1    a1    s_low   vddb 0  sg13g2_buf_1
xb_a2    a2    s_low   vddb 0  sg13g2_buf_1
xb_a3    a3    s_low   vddb 0  sg13g2_buf_1
xb_a5    a5    s_low   vddb 0  sg13g2_buf_1
xb_d0    d0    s_high  vddb 0  sg13g2_buf_1
xb_d1    d1    s_low   vddb 0  sg13g2_buf_1
xb_d2    d2    s_high  vddb 0  sg13g2_buf_1
xb_d3    d3    s_low   vddb 0  sg13g2_buf_1
vs_rm    s_rm    0 pwl(0 0 40n 0 40.1n {vdd})
xb_rm0   rm0   s_rm    vddb 0  sg13g2_buf_1
xb_rm1   rm1   s_rm    vddb 0  sg13g2_buf_1
xb_rm2   rm2   s_rm    vddb 0  sg13g2_buf_1
vs_rm3   s_rm3   0 pwl(0 0 68n 0 68.1n {vdd})
xb_rm3   rm3   s_rm3   vddb 0  sg13g2_buf_1

* Calibration finished: the isolation holds the FSM's controls low
xt_cal    cal    vddm 0  sg13g2_tielo
xt_cal_ce cal_ce vddm 0  sg13g2_tielo
xt_cal_we cal_we vddm 0  sg13g2_tielo

* -----------------------------------------------------------------------------
*  Control, decoder and timing core
* -----------------------------------------------------------------------------
xctl  clk rst_n ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 cal cal_ce cal_we vddm sae rwl
+     ra2 ra3 ra4 ra5 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n
+     dq0 dq1 dq2 dq3 wlen pch_n wden wden_c rd foot_en vddm 0  lr_control
xdec  ra2 ra3 ra4 ra5 wlen trip rd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+     wl10 wl11 wl12 wl13 wl14 wl15 rwl vddm 0  lr_row_decoder
xtc   rwl rm0 rm1 rm2 rm3 pch_n sae trip vddm 0  lr_timing_core

* -----------------------------------------------------------------------------
*  Loads
* -----------------------------------------------------------------------------
* Rows 0 and 4 carry their 16 cells and the canary cell on bitlines held at
* VDD, so the wordlines see their real gate and wire load
xr0c0  vdd_bl vdd_bl wl0 vddm 0 0  lr_bitcell
xr0c1  vdd_bl vdd_bl wl0 vddm 0 0  lr_bitcell
xr0c2  vdd_bl vdd_bl wl0 vddm 0 0  lr_bitcell
xr0c3  vdd_bl vdd_bl wl0 vddm 0 0  lr_bitcell
xr0c4  vdd_bl vdd_bl wl0 vddm 0 0  lr_bitcell
xr0c5  vdd_bl vdd_bl wl0 vddm 0 0  lr_bitcell
xr0c6  vdd_bl vdd_bl wl0 vddm 0 0  lr_bitcell
xr0c7  vdd_bl vdd_bl wl0 vddm 0 0  lr_bitcell
xr0c8  vdd_bl vdd_bl wl0 vddm 0 0  lr_bitcell
xr0c9  vdd_bl vdd_bl wl0 vddm 0 0  lr_bitcell
xr0c10 vdd_bl vdd_bl wl0 vddm 0 0  lr_bitcell
xr0c11 vdd_bl vdd_bl wl0 vddm 0 0  lr_bitcell
xr0c12 vdd_bl vdd_bl wl0 vddm 0 0  lr_bitcell
xr0c13 vdd_bl vdd_bl wl0 vddm 0 0  lr_bitcell
xr0c14 vdd_bl vdd_bl wl0 vddm 0 0  lr_bitcell
xr0c15 vdd_bl vdd_bl wl0 vddm 0 0  lr_bitcell
xr0k   vdd_bl vdd_bl wl0 vddm 0 0  lr_canary_cell
xr4c0  vdd_bl vdd_bl wl4 vddm 0 0  lr_bitcell
xr4c1  vdd_bl vdd_bl wl4 vddm 0 0  lr_bitcell
xr4c2  vdd_bl vdd_bl wl4 vddm 0 0  lr_bitcell
xr4c3  vdd_bl vdd_bl wl4 vddm 0 0  lr_bitcell
xr4c4  vdd_bl vdd_bl wl4 vddm 0 0  lr_bitcell
xr4c5  vdd_bl vdd_bl wl4 vddm 0 0  lr_bitcell
xr4c6  vdd_bl vdd_bl wl4 vddm 0 0  lr_bitcell
xr4c7  vdd_bl vdd_bl wl4 vddm 0 0  lr_bitcell
xr4c8  vdd_bl vdd_bl wl4 vddm 0 0  lr_bitcell
xr4c9  vdd_bl vdd_bl wl4 vddm 0 0  lr_bitcell
xr4c10 vdd_bl vdd_bl wl4 vddm 0 0  lr_bitcell
xr4c11 vdd_bl vdd_bl wl4 vddm 0 0  lr_bitcell
xr4c12 vdd_bl vdd_bl wl4 vddm 0 0  lr_bitcell
xr4c13 vdd_bl vdd_bl wl4 vddm 0 0  lr_bitcell
xr4c14 vdd_bl vdd_bl wl4 vddm 0 0  lr_bitcell
xr4c15 vdd_bl vdd_bl wl4 vddm 0 0  lr_bitcell
xr4k   vdd_bl vdd_bl wl4 vddm 0 0  lr_canary_cell

* PCH_N into 17 bitline precharge cells and five data-line precharges, and
* its wire across the array
xpre0  vdd_bl vdd_bl pch_n vddm  lr_precharge
xpre1  vdd_bl vdd_bl pch_n vddm  lr_precharge
xpre2  vdd_bl vdd_bl pch_n vddm  lr_precharge
xpre3  vdd_bl vdd_bl pch_n vddm  lr_precharge
xpre4  vdd_bl vdd_bl pch_n vddm  lr_precharge
xpre5  vdd_bl vdd_bl pch_n vddm  lr_precharge
xpre6  vdd_bl vdd_bl pch_n vddm  lr_precharge
xpre7  vdd_bl vdd_bl pch_n vddm  lr_precharge
xpre8  vdd_bl vdd_bl pch_n vddm  lr_precharge
xpre9  vdd_bl vdd_bl pch_n vddm  lr_precharge
xpre10 vdd_bl vdd_bl pch_n vddm  lr_precharge
xpre11 vdd_bl vdd_bl pch_n vddm  lr_precharge
xpre12 vdd_bl vdd_bl pch_n vddm  lr_precharge
xpre13 vdd_bl vdd_bl pch_n vddm  lr_precharge
xpre14 vdd_bl vdd_bl pch_n vddm  lr_precharge
xpre15 vdd_bl vdd_bl pch_n vddm  lr_precharge
xpre16 vdd_bl vdd_bl pch_n vddm  lr_precharge
xwd0   vdd_bl vdd_bl dq0 wden   pch_n vddm 0  lr_write_driver
xwd1   vdd_bl vdd_bl dq1 wden   pch_n vddm 0  lr_write_driver
xwd2   vdd_bl vdd_bl dq2 wden   pch_n vddm 0  lr_write_driver
xwd3   vdd_bl vdd_bl dq3 wden   pch_n vddm 0  lr_write_driver
xwdk   vdd_bl vdd_bl 0   wden_c pch_n vddm 0  lr_write_driver
xcpch  pch_n 0  cparasitic c=10f

* Column selects into four muxes
xmux0  vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl sel0 sel1 sel2 sel3
+      sel0_n sel1_n sel2_n sel3_n vdd_bl vdd_bl vddm 0  lr_colmux
xmux1  vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl sel0 sel1 sel2 sel3
+      sel0_n sel1_n sel2_n sel3_n vdd_bl vdd_bl vddm 0  lr_colmux
xmux2  vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl sel0 sel1 sel2 sel3
+      sel0_n sel1_n sel2_n sel3_n vdd_bl vdd_bl vddm 0  lr_colmux
xmux3  vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl sel0 sel1 sel2 sel3
+      sel0_n sel1_n sel2_n sel3_n vdd_bl vdd_bl vddm 0  lr_colmux

* Five amplifiers on SAE, their data lines held near precharge through
* precharge-sized devices, 100 mV apart so each latch resolves, and the
* five output latches on RD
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
xpl4   dl4  0 dl_src  vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xplb4  dlb4 0 dlb_src vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcdl0  dl0  0  cparasitic c=3.5f
xcdlb0 dlb0 0  cparasitic c=3.5f
xcdl1  dl1  0  cparasitic c=3.5f
xcdlb1 dlb1 0  cparasitic c=3.5f
xcdl2  dl2  0  cparasitic c=3.5f
xcdlb2 dlb2 0  cparasitic c=3.5f
xcdl3  dl3  0  cparasitic c=3.5f
xcdlb3 dlb3 0  cparasitic c=3.5f
xcdl4  dl4  0  cparasitic c=3.5f
xcdlb4 dlb4 0  cparasitic c=3.5f
xsa0   dl0 dlb0 sae so0 sob0 vddm 0  lr_sense_amp
xsa1   dl1 dlb1 sae so1 sob1 vddm 0  lr_sense_amp
xsa2   dl2 dlb2 sae so2 sob2 vddm 0  lr_sense_amp
xsa3   dl3 dlb3 sae so3 sob3 vddm 0  lr_sense_amp
xsa4   dl4 dlb4 sae so4 sob4 vddm 0  lr_sense_amp_canary
xlat0  so0 sob0 rd q0 vddm 0  lr_dout_latch
xlat1  so1 sob1 rd q1 vddm 0  lr_dout_latch
xlat2  so2 sob2 rd q2 vddm 0  lr_dout_latch
xlat3  so3 sob3 rd q3 vddm 0  lr_dout_latch
xlat4  so4 sob4 rd q4 vddm 0  lr_dout_latch
xcsae  sae 0  cparasitic c=10f

* Storage nodes preset so no cell starts at its metastable point
* The interlocked select drivers start in the reset state (column 0), or
* the operating point fails at sf_cold
.ic v(sel0)={vdd} v(sel0_n)=0 v(xctl.xselect_driver0.free)={vdd} v(xctl.xselect_driver0.na)=0 v(xctl.xselect_driver0.nb)=0
.ic v(sel1)=0 v(sel1_n)={vdd} v(xctl.xselect_driver1.free)=0
.ic v(sel2)=0 v(sel2_n)={vdd} v(xctl.xselect_driver2.free)=0
.ic v(sel3)=0 v(sel3_n)={vdd} v(xctl.xselect_driver3.free)=0
.ic v(xr0c0.q)=0 v(xr0c0.qb)={vdd} v(xr0c1.q)=0 v(xr0c1.qb)={vdd} v(xr0c2.q)=0 v(xr0c2.qb)={vdd}
.ic v(xr0c3.q)=0 v(xr0c3.qb)={vdd} v(xr0c4.q)=0 v(xr0c4.qb)={vdd} v(xr0c5.q)=0 v(xr0c5.qb)={vdd}
.ic v(xr0c6.q)=0 v(xr0c6.qb)={vdd} v(xr0c7.q)=0 v(xr0c7.qb)={vdd} v(xr0c8.q)=0 v(xr0c8.qb)={vdd}
.ic v(xr0c9.q)=0 v(xr0c9.qb)={vdd} v(xr0c10.q)=0 v(xr0c10.qb)={vdd} v(xr0c11.q)=0 v(xr0c11.qb)={vdd}
.ic v(xr0c12.q)=0 v(xr0c12.qb)={vdd} v(xr0c13.q)=0 v(xr0c13.qb)={vdd} v(xr0c14.q)=0 v(xr0c14.qb)={vdd}
.ic v(xr0c15.q)=0 v(xr0c15.qb)={vdd} v(xr0k.q)=0 v(xr0k.qb)={vdd}
.ic v(xr4c0.q)=0 v(xr4c0.qb)={vdd} v(xr4c1.q)=0 v(xr4c1.qb)={vdd} v(xr4c2.q)=0 v(xr4c2.qb)={vdd}
.ic v(xr4c3.q)=0 v(xr4c3.qb)={vdd} v(xr4c4.q)=0 v(xr4c4.qb)={vdd} v(xr4c5.q)=0 v(xr4c5.qb)={vdd}
.ic v(xr4c6.q)=0 v(xr4c6.qb)={vdd} v(xr4c7.q)=0 v(xr4c7.qb)={vdd} v(xr4c8.q)=0 v(xr4c8.qb)={vdd}
.ic v(xr4c9.q)=0 v(xr4c9.qb)={vdd} v(xr4c10.q)=0 v(xr4c10.qb)={vdd} v(xr4c11.q)=0 v(xr4c11.qb)={vdd}
.ic v(xr4c12.q)=0 v(xr4c12.qb)={vdd} v(xr4c13.q)=0 v(xr4c13.qb)={vdd} v(xr4c14.q)=0 v(xr4c14.qb)={vdd}
.ic v(xr4c15.q)=0 v(xr4c15.qb)={vdd} v(xr4k.q)=0 v(xr4k.qb)={vdd}

.save v(clk) v(wlen) v(pch_n) v(rwl) v(wl0) v(wl4) v(sae) v(trip) v(rd)

.control
set noaskquit
option numdgt=7

* thresholds from the corner's supply
let vs = @vdd[dc]
let hv = vs / 2
let rv = 0.2 * vs
set half = "$&hv"
set reopen = "$&rv"
set low = 0.1

tran 5p 104n

* -----------------------------------------------------------------------------
*  Per access
* -----------------------------------------------------------------------------
* Overlap is counted at both ends: precharge must be off before the row
* passes 0.1 V and may restart only after the row and RWL are below it.
* Writes hold their row after the trip, so only reads look for a reopen.
set bad = 0
let reopen_errors = 0
let sae_errors = 0
let overlap_max = -1
let overlap_signed = -1e-9
let edges = vector(6)
let k = 0
while k < 6
  let te = 19e-9 + k * 14e-9
  let tn = te + 14e-9
  let tb = te - 1e-9
  let is_read = k - 2 * floor(k / 2)
  let is_row4 = 0
  if k >= 2
    if k < 4
      let is_row4 = 1
    end
  end

  * one SAE pulse: a rise, a fall, and nothing after it up to the next edge
  let ts1 = -1
  let tsf = -1
  meas tran ts1 when v(sae)=$half rise=1 td=$&te
  if ts1 < te
    set bad = 1
  end
  if ts1 > tn
    let sae_errors = sae_errors + 1
  end
  meas tran tsf when v(sae)=$half fall=1 td=$&ts1
  if tsf < ts1
    set bad = 1
  end
  let tsr = tsf + 0.1e-9
  if tsr < tn
    let smax = -1
    meas tran smax max v(sae) from=$&tsr to=$&tn
    if smax > $half
      let sae_errors = sae_errors + 1
    end
  end

  let twr = -1
  let twf = -1
  let tw01 = -1
  let trf = -1
  let tr01 = -1
  let tpr = -1
  let tpf = -1
  if is_row4 = 1
    meas tran twr when v(wl4)=$low rise=1 td=$&tb
    meas tran twf when v(wl4)=$half fall=1 td=$&te
    meas tran tw01 when v(wl4)=$low fall=1 td=$&te
  else
    meas tran twr when v(wl0)=$low rise=1 td=$&tb
    meas tran twf when v(wl0)=$half fall=1 td=$&te
    meas tran tw01 when v(wl0)=$low fall=1 td=$&te
  end
  meas tran trf when v(rwl)=$half fall=1 td=$&te
  meas tran tr01 when v(rwl)=$low fall=1 td=$&te
  meas tran tpr when v(pch_n)=$half rise=1 td=$&tb
  meas tran tpf when v(pch_n)=$half fall=1 td=$&te
  if twr < tb
    set bad = 1
  end
  if twf < te
    set bad = 1
  end
  if tw01 < te
    set bad = 1
  end
  if trf < te
    set bad = 1
  end
  if tr01 < te
    set bad = 1
  end
  if tpr < tb
    set bad = 1
  end
  if tpf < te
    set bad = 1
  end

  * precharge off before the row opens, on again after row and RWL are down
  let down = tw01
  if tr01 > down
    let down = tr01
  end
  let o1 = tpr - twr
  let o2 = down - tpf
  if o1 > overlap_signed
    let overlap_signed = o1
  end
  if o2 > overlap_signed
    let overlap_signed = o2
  end

  * SAE still high when precharge starts, so the amplifiers stay isolated
  let sae_at = -1
  meas tran sae_at find v(sae) at=$&tpf
  if sae_at < $half
    let sae_errors = sae_errors + 1
  end

  * a read's row and RWL stay closed from their fall to the next edge
  if is_read = 1
    let tw2 = twf + 50e-12
    let tr2 = trf + 50e-12
    let wmax = -1
    let rmax = -1
    if is_row4 = 1
      meas tran wmax max v(wl4) from=$&tw2 to=$&tn
    else
      meas tran wmax max v(wl0) from=$&tw2 to=$&tn
    end
    meas tran rmax max v(rwl) from=$&tr2 to=$&tn
    if wmax < 0
      set bad = 1
    end
    if wmax > $reopen
      let reopen_errors = reopen_errors + 1
    end
    if rmax > $reopen
      let reopen_errors = reopen_errors + 1
    end
  end
  let k = k + 1
end

if $bad = 1
  echo "ERROR: a measure found no event"
  quit 1
end
let reopen_errors = reopen_errors + sae_errors
let precharge_margin_ps = -1e12 * overlap_signed
let precharge_overlap_ps = 0
if overlap_signed > 0
  let precharge_overlap_ps = 1e12 * overlap_signed
end
print reopen_errors sae_errors precharge_overlap_ps precharge_margin_ps
.endc

.end
