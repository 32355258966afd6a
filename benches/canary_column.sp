* lucidread canary column testbench
* =============================================================================
*  canary_column.sp              canary and array column side by side
* =============================================================================
.include ../netlist/lr_row_decoder.sp
.include ../netlist/lr_timing_core.sp
.include ../netlist/lr_array.sp

* reltol=1e-3 moves the splits by less than 0.1 mV and saves a third of the run
.option reltol=1e-3

.param vdd=1.2
* RM code 7
.param rm0=1 rm1=1 rm2=1 rm3=0

* -----------------------------------------------------------------------------
*  Supplies
* -----------------------------------------------------------------------------
vdd    vddm 0 {vdd}
vbench vddb 0 {vdd}

* -----------------------------------------------------------------------------
*  Stimulus through kit buffers
* -----------------------------------------------------------------------------
* Precharge until 2 ns, then one read of row 0 through column select 0
vs_pch   s_pch   0 pwl(0 0 2.000n 0 2.100n {vdd} 6.800n {vdd} 6.900n 0)
xb_pch   pch_n s_pch   vddb 0  sg13g2_buf_8
vs_wlen  s_wlen  0 pwl(0 0 2.300n 0 2.400n {vdd} 6.400n {vdd} 6.500n 0)
xb_wlen  wlen  s_wlen  vddb 0  sg13g2_buf_1
vs_low   s_low   0 0
vs_high  s_high  0 {vdd}
xb_a2    a2    s_low   vddb 0  sg13g2_buf_1
xb_a3    a3    s_low   vddb 0  sg13g2_buf_1
xb_a4    a4    s_low   vddb 0  sg13g2_buf_1
xb_a5    a5    s_low   vddb 0  sg13g2_buf_1
xb_rd    rd    s_high  vddb 0  sg13g2_buf_1
vs_rm0   s_rm0   0 {rm0*vdd}
xb_rm0   rm0  s_rm0   vddb 0  sg13g2_buf_1
vs_rm1   s_rm1   0 {rm1*vdd}
xb_rm1   rm1  s_rm1   vddb 0  sg13g2_buf_1
vs_rm2   s_rm2   0 {rm2*vdd}
xb_rm2   rm2  s_rm2   vddb 0  sg13g2_buf_1
vs_rm3   s_rm3   0 {rm3*vdd}
xb_rm3   rm3  s_rm3   vddb 0  sg13g2_buf_1
xb_sel0  sel0  s_high  vddb 0  sg13g2_buf_2
xb_seln0 sel0_n s_low  vddb 0  sg13g2_buf_2
xb_sel1  sel1  s_low   vddb 0  sg13g2_buf_2
xb_seln1 sel1_n s_high vddb 0  sg13g2_buf_2
xb_sel2  sel2  s_low   vddb 0  sg13g2_buf_2
xb_seln2 sel2_n s_high vddb 0  sg13g2_buf_2
xb_sel3  sel3  s_low   vddb 0  sg13g2_buf_2
xb_seln3 sel3_n s_high vddb 0  sg13g2_buf_2
xb_d     d     s_low   vddb 0  sg13g2_buf_1
xb_wden  wden  s_low   vddb 0  sg13g2_buf_1
xb_wdenc wden_c s_low  vddb 0  sg13g2_buf_1

* -----------------------------------------------------------------------------
*  Decoder, timing core, one column group and the canary column
* -----------------------------------------------------------------------------
xdec  a2 a3 a4 a5 wlen trip rd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+     wl12 wl13 wl14 wl15 rwl vddm 0  lr_row_decoder
xtc   rwl rm0 rm1 rm2 rm3 pch_n sae trip vddm 0  lr_timing_core
xg    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+     pch_n sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n
+     d wden sae rd q vddm 0 0  lr_column_group
xk    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+     pch_n wden_c sae rd canary_q vddm 0 0  lr_canary_column
* The other three column groups on SAE, and the SAE wire
vdlh   dl_src 0 {vdd}
vdll   dlb_src 0 {vdd-0.1}
xpl0   dl0  0 dl_src  vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xplb0  dlb0 0 dlb_src vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsa0   dl0 dlb0 sae so0 sob0 vddm 0  lr_sense_amp
xpl1   dl1  0 dl_src  vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xplb1  dlb1 0 dlb_src vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsa1   dl1 dlb1 sae so1 sob1 vddm 0  lr_sense_amp
xpl2   dl2  0 dl_src  vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xplb2  dlb2 0 dlb_src vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsa2   dl2 dlb2 sae so2 sob2 vddm 0  lr_sense_amp
xcsae  sae 0  cparasitic c=10f
* Row 0 also carries the cells of the other three column groups
vbl    vdd_bl 0 {vdd}
xw0    vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw1    vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw2    vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw3    vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw4    vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw5    vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw6    vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw7    vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw8    vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw9    vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw10   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw11   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xcq    q   0  cparasitic c=10f
xcqk   canary_q 0  cparasitic c=2f

* Row 0 holds 0 in column 0 and in the canary, 1 in columns 1 to 3
.ic v(xg.xc0.xb0.q)=0 v(xg.xc0.xb0.qb)={vdd} v(xk.xk0.q)=0 v(xk.xk0.qb)={vdd}
.ic v(xg.xc1.xb0.q)={vdd} v(xg.xc1.xb0.qb)=0 v(xg.xc2.xb0.q)={vdd} v(xg.xc2.xb0.qb)=0
.ic v(xg.xc3.xb0.q)={vdd} v(xg.xc3.xb0.qb)=0
* Row 0 holds 0 in the other twelve columns. Every other row holds 1, so its
* leakage opposes the split.
.ic v(xw0.q)=0 v(xw0.qb)={vdd} v(xw1.q)=0 v(xw1.qb)={vdd} v(xw2.q)=0 v(xw2.qb)={vdd} v(xw3.q)=0 v(xw3.qb)={vdd}
.ic v(xw4.q)=0 v(xw4.qb)={vdd} v(xw5.q)=0 v(xw5.qb)={vdd} v(xw6.q)=0 v(xw6.qb)={vdd} v(xw7.q)=0 v(xw7.qb)={vdd}
.ic v(xw8.q)=0 v(xw8.qb)={vdd} v(xw9.q)=0 v(xw9.qb)={vdd} v(xw10.q)=0 v(xw10.qb)={vdd} v(xw11.q)=0 v(xw11.qb)={vdd}
.ic v(xg.xc1.xb1.q)={vdd} v(xg.xc1.xb1.qb)=0 v(xg.xc1.xb2.q)={vdd} v(xg.xc1.xb2.qb)=0 v(xg.xc1.xb3.q)={vdd} v(xg.xc1.xb3.qb)=0 v(xg.xc1.xb4.q)={vdd} v(xg.xc1.xb4.qb)=0 v(xg.xc1.xb5.q)={vdd} v(xg.xc1.xb5.qb)=0
.ic v(xg.xc1.xb6.q)={vdd} v(xg.xc1.xb6.qb)=0 v(xg.xc1.xb7.q)={vdd} v(xg.xc1.xb7.qb)=0 v(xg.xc1.xb8.q)={vdd} v(xg.xc1.xb8.qb)=0 v(xg.xc1.xb9.q)={vdd} v(xg.xc1.xb9.qb)=0 v(xg.xc1.xb10.q)={vdd} v(xg.xc1.xb10.qb)=0
.ic v(xg.xc1.xb11.q)={vdd} v(xg.xc1.xb11.qb)=0 v(xg.xc1.xb12.q)={vdd} v(xg.xc1.xb12.qb)=0 v(xg.xc1.xb13.q)={vdd} v(xg.xc1.xb13.qb)=0 v(xg.xc1.xb14.q)={vdd} v(xg.xc1.xb14.qb)=0 v(xg.xc1.xb15.q)={vdd} v(xg.xc1.xb15.qb)=0
.ic v(xg.xc2.xb1.q)={vdd} v(xg.xc2.xb1.qb)=0 v(xg.xc2.xb2.q)={vdd} v(xg.xc2.xb2.qb)=0 v(xg.xc2.xb3.q)={vdd} v(xg.xc2.xb3.qb)=0 v(xg.xc2.xb4.q)={vdd} v(xg.xc2.xb4.qb)=0 v(xg.xc2.xb5.q)={vdd} v(xg.xc2.xb5.qb)=0
.ic v(xg.xc2.xb6.q)={vdd} v(xg.xc2.xb6.qb)=0 v(xg.xc2.xb7.q)={vdd} v(xg.xc2.xb7.qb)=0 v(xg.xc2.xb8.q)={vdd} v(xg.xc2.xb8.qb)=0 v(xg.xc2.xb9.q)={vdd} v(xg.xc2.xb9.qb)=0 v(xg.xc2.xb10.q)={vdd} v(xg.xc2.xb10.qb)=0
.ic v(xg.xc2.xb11.q)={vdd} v(xg.xc2.xb11.qb)=0 v(xg.xc2.xb12.q)={vdd} v(xg.xc2.xb12.qb)=0 v(xg.xc2.xb13.q)={vdd} v(xg.xc2.xb13.qb)=0 v(xg.xc2.xb14.q)={vdd} v(xg.xc2.xb14.qb)=0 v(xg.xc2.xb15.q)={vdd} v(xg.xc2.xb15.qb)=0
.ic v(xg.xc3.xb1.q)={vdd} v(xg.xc3.xb1.qb)=0 v(xg.xc3.xb2.q)={vdd} v(xg.xc3.xb2.qb)=0 v(xg.xc3.xb3.q)={vdd} v(xg.xc3.xb3.qb)=0 v(xg.xc3.xb4.q)={vdd} v(xg.xc3.xb4.qb)=0 v(xg.xc3.xb5.q)={vdd} v(xg.xc3.xb5.qb)=0
.ic v(xg.xc3.xb6.q)={vdd} v(xg.xc3.xb6.qb)=0 v(xg.xc3.xb7.q)={vdd} v(xg.xc3.xb7.qb)=0 v(xg.xc3.xb8.q)={vdd} v(xg.xc3.xb8.qb)=0 v(xg.xc3.xb9.q)={vdd} v(xg.xc3.xb9.qb)=0 v(xg.xc3.xb10.q)={vdd} v(xg.xc3.xb10.qb)=0
.ic v(xg.xc3.xb11.q)={vdd} v(xg.xc3.xb11.qb)=0 v(xg.xc3.xb12.q)={vdd} v(xg.xc3.xb12.qb)=0 v(xg.xc3.xb13.q)={vdd} v(xg.xc3.xb13.qb)=0 v(xg.xc3.xb14.q)={vdd} v(xg.xc3.xb14.qb)=0 v(xg.xc3.xb15.q)={vdd} v(xg.xc3.xb15.qb)=0
.ic v(xg.xc0.xb1.q)={vdd} v(xg.xc0.xb1.qb)=0 v(xk.xk1.q)={vdd} v(xk.xk1.qb)=0
.ic v(xg.xc0.xb2.q)={vdd} v(xg.xc0.xb2.qb)=0 v(xk.xk2.q)={vdd} v(xk.xk2.qb)=0
.ic v(xg.xc0.xb3.q)={vdd} v(xg.xc0.xb3.qb)=0 v(xk.xk3.q)={vdd} v(xk.xk3.qb)=0
.ic v(xg.xc0.xb4.q)={vdd} v(xg.xc0.xb4.qb)=0 v(xk.xk4.q)={vdd} v(xk.xk4.qb)=0
.ic v(xg.xc0.xb5.q)={vdd} v(xg.xc0.xb5.qb)=0 v(xk.xk5.q)={vdd} v(xk.xk5.qb)=0
.ic v(xg.xc0.xb6.q)={vdd} v(xg.xc0.xb6.qb)=0 v(xk.xk6.q)={vdd} v(xk.xk6.qb)=0
.ic v(xg.xc0.xb7.q)={vdd} v(xg.xc0.xb7.qb)=0 v(xk.xk7.q)={vdd} v(xk.xk7.qb)=0
.ic v(xg.xc0.xb8.q)={vdd} v(xg.xc0.xb8.qb)=0 v(xk.xk8.q)={vdd} v(xk.xk8.qb)=0
.ic v(xg.xc0.xb9.q)={vdd} v(xg.xc0.xb9.qb)=0 v(xk.xk9.q)={vdd} v(xk.xk9.qb)=0
.ic v(xg.xc0.xb10.q)={vdd} v(xg.xc0.xb10.qb)=0 v(xk.xk10.q)={vdd} v(xk.xk10.qb)=0
.ic v(xg.xc0.xb11.q)={vdd} v(xg.xc0.xb11.qb)=0 v(xk.xk11.q)={vdd} v(xk.xk11.qb)=0
.ic v(xg.xc0.xb12.q)={vdd} v(xg.xc0.xb12.qb)=0 v(xk.xk12.q)={vdd} v(xk.xk12.qb)=0
.ic v(xg.xc0.xb13.q)={vdd} v(xg.xc0.xb13.qb)=0 v(xk.xk13.q)={vdd} v(xk.xk13.qb)=0
.ic v(xg.xc0.xb14.q)={vdd} v(xg.xc0.xb14.qb)=0 v(xk.xk14.q)={vdd} v(xk.xk14.qb)=0
.ic v(xg.xc0.xb15.q)={vdd} v(xg.xc0.xb15.qb)=0 v(xk.xk15.q)={vdd} v(xk.xk15.qb)=0

.control
set bad = 0
tran 2p 12n
let vs = v(vddm)
let hv = vs[0] / 2
set half = "$&hv"

let tsae = -1
let twl = -1
meas tran twl when v(wl0)=$half rise=1 td=2n
meas tran tsae when v(sae)=$half rise=1 td=2n
if twl < 2e-9
  set bad = 1
end
if tsae <= twl
  set bad = 1
end

* splits at the rise of SAE
let abl = -1
let abb = -1
let adl = -1
let adb = -1
let kbl = -1
let kbb = -1
let kdl = -1
let kdb = -1
meas tran abl find v(xg.bl0) at=$&tsae
meas tran abb find v(xg.blb0) at=$&tsae
meas tran adl find v(xg.dl) at=$&tsae
meas tran adb find v(xg.dlb) at=$&tsae
meas tran kbl find v(xk.bl) at=$&tsae
meas tran kbb find v(xk.blb) at=$&tsae
meas tran kdl find v(xk.dl) at=$&tsae
meas tran kdb find v(xk.dlb) at=$&tsae
if abl < -0.5
  set bad = 1
end
if abb < -0.5
  set bad = 1
end
if adl < -0.5
  set bad = 1
end
if adb < -0.5
  set bad = 1
end
if kbl < -0.5
  set bad = 1
end
if kbb < -0.5
  set bad = 1
end
if kdl < -0.5
  set bad = 1
end
if kdb < -0.5
  set bad = 1
end
let array_bl_split_mv = 1000 * (abb - abl)
let array_dl_split_mv = 1000 * (adb - adl)
let canary_bl_split_mv = 1000 * (kbb - kbl)
let canary_dl_split_mv = 1000 * (kdb - kdl)
let ratio_r = canary_bl_split_mv / array_bl_split_mv
let array_k = array_dl_split_mv / array_bl_split_mv
let canary_k = canary_dl_split_mv / canary_bl_split_mv
let wl_to_sae_ps = 1e12 * (tsae - twl)

* canary result once latched: low is the stored 0
let tq = tsae + 1.5e-9
let kq = -1
meas tran kq find v(canary_q) at=$&tq
if kq < -0.5
  set bad = 1
end
let canary_pass = 0
if kq < $half
  let canary_pass = 1
end

* The amplifier is back in reset once precharge has lowered SAE, and the
* FSM samples the latch at the next clock edge, 10 ns after this read starts.
let tsae_low = -1
meas tran tsae_low when v(sae)=$half fall=1 td=$&tsae
let kq_next = -1
meas tran kq_next find v(canary_q) at=11.9n
if tsae_low < 0
  set bad = 1
end
if tsae_low > 11.9e-9
  set bad = 1
end
if kq_next < -0.5
  set bad = 1
end
let canary_latch_error = 1
if kq < $half
  if kq_next < $half
    let canary_latch_error = 0
  end
else
  if kq_next > $half
    let canary_latch_error = 0
  end
end

if $bad = 1
  echo "ERROR: a measure found no event"
  quit 1
end
print wl_to_sae_ps array_bl_split_mv array_dl_split_mv canary_bl_split_mv canary_dl_split_mv
print ratio_r array_k canary_k canary_pass canary_latch_error
.endc

.end
