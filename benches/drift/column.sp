* lucidread drift bench: canary search or a held code at one supply and temperature
* =============================================================================
*  column.sp                     canary column, array column, timing core
* =============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/lr_row_decoder.sp
.include @ROOT@/netlist/lr_array.sp

* Every read starts from its own operating point, whose direct attempt
* always falls back to gmin stepping, so noopiter skips it.
.option reltol=1e-3 klu noopiter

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
* Precharge released at 0.1 ns, WLEN at 0.3 ns, as the control does after
* the clock edge. The read stops once the canary latch has taken the result.
vs_pch   s_pch   0 pwl(0 0 0.1n 0 0.2n {vdd})
xb_pch   pch_n s_pch   vddb 0  sg13g2_buf_8
vs_wlen  s_wlen  0 pwl(0 0 0.3n 0 0.4n {vdd})
xb_wlen  wlen  s_wlen  vddb 0  sg13g2_buf_1
* RM starts at the first code read; a search moves it below
vs_rm0   s_rm0   0 {rm0*vdd}
xb_rm0   rm0  s_rm0   vddb 0  sg13g2_buf_1
vs_rm1   s_rm1   0 {rm1*vdd}
xb_rm1   rm1  s_rm1   vddb 0  sg13g2_buf_1
vs_rm2   s_rm2   0 {rm2*vdd}
xb_rm2   rm2  s_rm2   vddb 0  sg13g2_buf_1
vs_rm3   s_rm3   0 {rm3*vdd}
xb_rm3   rm3  s_rm3   vddb 0  sg13g2_buf_1
vs_low   s_low   0 0
vs_high  s_high  0 {vdd}
xb_a2    a2    s_low   vddb 0  sg13g2_buf_1
xb_a3    a3    s_low   vddb 0  sg13g2_buf_1
xb_a4    a4    s_low   vddb 0  sg13g2_buf_1
xb_a5    a5    s_low   vddb 0  sg13g2_buf_1
xb_rd    rd    s_high  vddb 0  sg13g2_buf_1
xb_sel0  sel0  s_high  vddb 0  sg13g2_buf_2
xb_seln0 sel0_n s_low  vddb 0  sg13g2_buf_2
xb_d     d     s_low   vddb 0  sg13g2_buf_1
xb_wden  wden  s_low   vddb 0  sg13g2_buf_1
xb_wdenc wden_c s_low  vddb 0  sg13g2_buf_1

* -----------------------------------------------------------------------------
*  Decoder, timing core, canary column
* -----------------------------------------------------------------------------
xdec  a2 a3 a4 a5 wlen trip rd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+     wl12 wl13 wl14 wl15 rwl vddm 0  lr_row_decoder
xtc   rwl rm0 rm1 rm2 rm3 pch_n sae trip vddm 0  lr_timing_core
xk    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+     pch_n wden_c sae rd canary_q vddm 0 0  lr_canary_column

* -----------------------------------------------------------------------------
*  Selected array column and its data path
* -----------------------------------------------------------------------------
* lr_column_group without its three unselected columns, whose off mux legs
* stay on precharged bitlines as in the canary column. Against the whole
* group the splits differ by under 5 mV at tt, at two thirds of the cost.
xc0   bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+     wl14 wl15 pch_n vddm 0 0  lr_column
xmux  bl0 blb0 vddm vddm vddm vddm vddm vddm sel0 0 0 0 sel0_n vddm vddm vddm
+     dl dlb vddm 0  lr_colmux
xwd   dl dlb d wden pch_n vddm 0  lr_write_driver
xsa   dl dlb sae so sob vddm 0  lr_sense_amp
xlat  so sob rd q vddm 0  lr_dout_latch
xcdl  dl  0  cparasitic c=3.5f
xcdlb dlb 0  cparasitic c=3.5f

* -----------------------------------------------------------------------------
*  Loads
* -----------------------------------------------------------------------------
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
* Row 0 carries the cells of the other fifteen array columns
vbl    vdd_bl 0 {vdd}
xw0   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw1   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw2   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw3   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw4   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw5   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw6   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw7   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw8   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw9   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw10  vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw11  vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw12  vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw13  vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw14  vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xcq   q         0  cparasitic c=10f
xcqk  canary_q  0  cparasitic c=2f

* -----------------------------------------------------------------------------
*  Stored data
* -----------------------------------------------------------------------------
* Row 0 holds 0 in the array column and in the canary. Every other row holds
* 1, so its leakage opposes the split.
.ic v(xc0.xb0.q)=0 v(xc0.xb0.qb)={vdd} v(xk.xk0.q)=0 v(xk.xk0.qb)={vdd}
.ic v(xc0.xb1.q)={vdd} v(xc0.xb1.qb)=0 v(xk.xk1.q)={vdd} v(xk.xk1.qb)=0
.ic v(xc0.xb2.q)={vdd} v(xc0.xb2.qb)=0 v(xk.xk2.q)={vdd} v(xk.xk2.qb)=0
.ic v(xc0.xb3.q)={vdd} v(xc0.xb3.qb)=0 v(xk.xk3.q)={vdd} v(xk.xk3.qb)=0
.ic v(xc0.xb4.q)={vdd} v(xc0.xb4.qb)=0 v(xk.xk4.q)={vdd} v(xk.xk4.qb)=0
.ic v(xc0.xb5.q)={vdd} v(xc0.xb5.qb)=0 v(xk.xk5.q)={vdd} v(xk.xk5.qb)=0
.ic v(xc0.xb6.q)={vdd} v(xc0.xb6.qb)=0 v(xk.xk6.q)={vdd} v(xk.xk6.qb)=0
.ic v(xc0.xb7.q)={vdd} v(xc0.xb7.qb)=0 v(xk.xk7.q)={vdd} v(xk.xk7.qb)=0
.ic v(xc0.xb8.q)={vdd} v(xc0.xb8.qb)=0 v(xk.xk8.q)={vdd} v(xk.xk8.qb)=0
.ic v(xc0.xb9.q)={vdd} v(xc0.xb9.qb)=0 v(xk.xk9.q)={vdd} v(xk.xk9.qb)=0
.ic v(xc0.xb10.q)={vdd} v(xc0.xb10.qb)=0 v(xk.xk10.q)={vdd} v(xk.xk10.qb)=0
.ic v(xc0.xb11.q)={vdd} v(xc0.xb11.qb)=0 v(xk.xk11.q)={vdd} v(xk.xk11.qb)=0
.ic v(xc0.xb12.q)={vdd} v(xc0.xb12.qb)=0 v(xk.xk12.q)={vdd} v(xk.xk12.qb)=0
.ic v(xc0.xb13.q)={vdd} v(xc0.xb13.qb)=0 v(xk.xk13.q)={vdd} v(xk.xk13.qb)=0
.ic v(xc0.xb14.q)={vdd} v(xc0.xb14.qb)=0 v(xk.xk14.q)={vdd} v(xk.xk14.qb)=0
.ic v(xc0.xb15.q)={vdd} v(xc0.xb15.qb)=0 v(xk.xk15.q)={vdd} v(xk.xk15.qb)=0
.ic v(xw0.q)=0 v(xw0.qb)={vdd} v(xw1.q)=0 v(xw1.qb)={vdd} v(xw2.q)=0 v(xw2.qb)={vdd}
.ic v(xw3.q)=0 v(xw3.qb)={vdd} v(xw4.q)=0 v(xw4.qb)={vdd} v(xw5.q)=0 v(xw5.qb)={vdd}
.ic v(xw6.q)=0 v(xw6.qb)={vdd} v(xw7.q)=0 v(xw7.qb)={vdd} v(xw8.q)=0 v(xw8.qb)={vdd}
.ic v(xw9.q)=0 v(xw9.qb)={vdd} v(xw10.q)=0 v(xw10.qb)={vdd} v(xw11.q)=0 v(xw11.qb)={vdd}
.ic v(xw12.q)=0 v(xw12.qb)={vdd} v(xw13.q)=0 v(xw13.qb)={vdd} v(xw14.q)=0 v(xw14.qb)={vdd}

* Both output latches start on a failed read
.ic v(xk.xlat.x)={vdd} v(xk.xlat.xb)=0 v(xlat.x)={vdd} v(xlat.xb)=0

.save v(vddm) v(rwl) v(sae) v(bl0) v(blb0) v(dl) v(dlb) v(so) v(sob) v(q)
.save v(xk.bl) v(xk.blb) v(xk.dl) v(xk.dlb) v(xk.so) v(xk.sob) v(canary_q)

* -----------------------------------------------------------------------------
*  Reads
* -----------------------------------------------------------------------------
* Each read starts from a precharged column, as after the precharge of a
* 100 MHz cycle, and prints one line. A search reads codes from 0 up, as the
* FSM does, and stops after the read at the guard code. The FSM reads a
* passing code twice, but with no noise in the transient the second read
* repeats the first, so it is left out.
*
* A read close to the canary's threshold resolves slowly, so a read whose
* amplifier outputs are not yet complementary, or whose latch has not
* followed them, is run again with 1 ns more, at most twice.
.control
set search = @SEARCH@
set code = @CODE@
set first = 16
set retries = 0
set bad = 0
set tstop = @TSTOP@
repeat 48
  tran 10p $tstop
  let vs = v(vddm)
  let vsup = vs[0]
  let half = vs[0] / 2
  let high = 0.8 * vs[0]
  let low = 0.2 * vs[0]
  let trwl = -1
  let tsae = -1
  meas tran trwl when v(rwl)=$&half rise=1
  meas tran tsae when v(sae)=$&half rise=1
  if trwl < 0
    set bad = 1
    break
  end
  if tsae < trwl
    set bad = 1
    break
  end

  * latched results
  let last = length(time) - 1
  let kq = v(canary_q)[last]
  let aq = v(q)[last]
  let settled = 0
  if v(xk.so)[last] > high
    if v(xk.sob)[last] < low
      if kq > high
        let settled = settled + 1
      end
    end
  end
  if v(xk.sob)[last] > high
    if v(xk.so)[last] < low
      if kq < low
        let settled = settled + 1
      end
    end
  end
  if v(so)[last] > high
    if v(sob)[last] < low
      if aq > high
        let settled = settled + 1
      end
    end
  end
  if v(sob)[last] > high
    if v(so)[last] < low
      if aq < low
        let settled = settled + 1
      end
    end
  end
  if settled < 2
    if $retries = 2
      set bad = 1
      break
    end
    let more = $retries + 1
    set retries = "$&more"
    let longer = $tstop + 1e-9
    set tstop = "$&longer"
    continue
  end
  set retries = 0

  * lines at the rise of SAE
  let abl = -1
  let abb = -1
  let adl = -1
  let adb = -1
  let kbl = -1
  let kbb = -1
  meas tran abl find v(bl0) at=$&tsae
  meas tran abb find v(blb0) at=$&tsae
  meas tran adl find v(dl) at=$&tsae
  meas tran adb find v(dlb) at=$&tsae
  meas tran kbl find v(xk.bl) at=$&tsae
  meas tran kbb find v(xk.blb) at=$&tsae
  let missing = (abl lt -0.5) + (abb lt -0.5) + (adl lt -0.5) + (adb lt -0.5) + (kbl lt -0.5) + (kbb lt -0.5)
  if missing > 0
    set bad = 1
    break
  end
  echo "read $code $&vsup $&trwl $&tsae $&abl $&abb $&adl $&adb $&kbl $&kbb $&kq $&aq"
  if $search = 0
    break
  end

  * first pass and guard code
  if $first = 16
    if kq < half
      set first = $code
    end
  end
  let guard = $first + 1
  if $first = 15
    let guard = 15
  end
  if guard = $code
    break
  end
  if $code = 15
    break
  end

  * later windows follow the code-0 delay
  if $code = 0
    let delay0 = tsae - trwl
    set delay0 = "$&delay0"
    let rwl0 = trwl
    set rwl0 = "$&rwl0"
  end

  * next code
  let next = $code + 1
  set code = "$&next"
  let level = vs[0] * (next - 2 * floor(next / 2))
  alter vs_rm0 dc = $&level
  let level = vs[0] * (floor(next / 2) - 2 * floor(next / 4))
  alter vs_rm1 dc = $&level
  let level = vs[0] * (floor(next / 4) - 2 * floor(next / 8))
  alter vs_rm2 dc = $&level
  let level = vs[0] * floor(next / 8)
  alter vs_rm3 dc = $&level
  let window = $rwl0 + $delay0 * (2.5 + 6.5 * (1 / (16 - next) - 1 / 16))
  set tstop = "$&window"
end

if $bad = 1
  echo "ERROR: a read found no RWL or SAE edge or no line level at SAE, or a latch did not follow its amplifier"
  quit 1
end
echo "done"
.endc

.end
