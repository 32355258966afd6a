* lucidread timing core testbench
* =============================================================================
*  timing_core.sp                replica timer over the 16 RM codes
* =============================================================================
.include ../netlist/lr_row_decoder.sp
.include ../netlist/lr_timing_core.sp

.param vdd=1.2

* -----------------------------------------------------------------------------
*  Supplies
* -----------------------------------------------------------------------------
* Decoder, core and amplifiers on their own supplies, so each energy is its own
vdec   vdd_dec  0 {vdd}
vcore  vdd_core 0 {vdd}
vsa    vdd_sa   0 {vdd}
vbench vddb     0 {vdd}
vbl    vdd_bl   0 {vdd}

* -----------------------------------------------------------------------------
*  Stimulus through kit buffers
* -----------------------------------------------------------------------------
* One access per code, 7 ns apart, after one warm-up access at code 0.
* RM moves while PCH_N precharges RBL.
vs_wlen  s_wlen  0 pwl(0 0 1.300n 0 1.400n {vdd} 6.400n {vdd} 6.500n 0 8.300n 0 8.400n {vdd} 13.400n {vdd} 13.500n 0 15.300n 0 15.400n {vdd} 20.400n {vdd} 20.500n 0 22.300n 0 22.400n {vdd} 27.400n {vdd} 27.500n 0 29.300n 0 29.400n {vdd} 34.400n {vdd} 34.500n 0 36.300n 0 36.400n {vdd} 41.400n {vdd} 41.500n 0 43.300n 0 43.400n {vdd} 48.400n {vdd} 48.500n 0 50.300n 0 50.400n {vdd} 55.400n {vdd} 55.500n 0 57.300n 0 57.400n {vdd} 62.400n {vdd} 62.500n 0 64.300n 0 64.400n {vdd} 69.400n {vdd} 69.500n 0 71.300n 0 71.400n {vdd} 76.400n {vdd} 76.500n 0 78.300n 0 78.400n {vdd} 83.400n {vdd} 83.500n 0 85.300n 0 85.400n {vdd} 90.400n {vdd} 90.500n 0 92.300n 0 92.400n {vdd} 97.400n {vdd} 97.500n 0 99.300n 0 99.400n {vdd} 104.400n {vdd} 104.500n 0 106.300n 0 106.400n {vdd} 111.400n {vdd} 111.500n 0 113.300n 0 113.400n {vdd} 118.400n {vdd} 118.500n 0)
xb_wlen  wlen  s_wlen  vddb 0  sg13g2_buf_1
vs_pch   s_pch   0 pwl(0 0 1.000n 0 1.100n {vdd} 6.800n {vdd} 6.900n 0 8.000n 0 8.100n {vdd} 13.800n {vdd} 13.900n 0 15.000n 0 15.100n {vdd} 20.800n {vdd} 20.900n 0 22.000n 0 22.100n {vdd} 27.800n {vdd} 27.900n 0 29.000n 0 29.100n {vdd} 34.800n {vdd} 34.900n 0 36.000n 0 36.100n {vdd} 41.800n {vdd} 41.900n 0 43.000n 0 43.100n {vdd} 48.800n {vdd} 48.900n 0 50.000n 0 50.100n {vdd} 55.800n {vdd} 55.900n 0 57.000n 0 57.100n {vdd} 62.800n {vdd} 62.900n 0 64.000n 0 64.100n {vdd} 69.800n {vdd} 69.900n 0 71.000n 0 71.100n {vdd} 76.800n {vdd} 76.900n 0 78.000n 0 78.100n {vdd} 83.800n {vdd} 83.900n 0 85.000n 0 85.100n {vdd} 90.800n {vdd} 90.900n 0 92.000n 0 92.100n {vdd} 97.800n {vdd} 97.900n 0 99.000n 0 99.100n {vdd} 104.800n {vdd} 104.900n 0 106.000n 0 106.100n {vdd} 111.800n {vdd} 111.900n 0 113.000n 0 113.100n {vdd} 118.800n {vdd} 118.900n 0)
xb_pch   pch_n s_pch   vddb 0  sg13g2_buf_2
vs_rm0   s_rm0   0 pwl(0 0 14.300n 0 14.400n {vdd} 21.300n {vdd} 21.400n 0 28.300n 0 28.400n {vdd} 35.300n {vdd} 35.400n 0 42.300n 0 42.400n {vdd} 49.300n {vdd} 49.400n 0 56.300n 0 56.400n {vdd} 63.300n {vdd} 63.400n 0 70.300n 0 70.400n {vdd} 77.300n {vdd} 77.400n 0 84.300n 0 84.400n {vdd} 91.300n {vdd} 91.400n 0 98.300n 0 98.400n {vdd} 105.300n {vdd} 105.400n 0 112.300n 0 112.400n {vdd})
xb_rm0   rm0  s_rm0   vddb 0  sg13g2_buf_1
vs_rm1   s_rm1   0 pwl(0 0 21.300n 0 21.400n {vdd} 35.300n {vdd} 35.400n 0 49.300n 0 49.400n {vdd} 63.300n {vdd} 63.400n 0 77.300n 0 77.400n {vdd} 91.300n {vdd} 91.400n 0 105.300n 0 105.400n {vdd})
xb_rm1   rm1  s_rm1   vddb 0  sg13g2_buf_1
vs_rm2   s_rm2   0 pwl(0 0 35.300n 0 35.400n {vdd} 63.300n {vdd} 63.400n 0 91.300n 0 91.400n {vdd})
xb_rm2   rm2  s_rm2   vddb 0  sg13g2_buf_1
vs_rm3   s_rm3   0 pwl(0 0 63.300n 0 63.400n {vdd})
xb_rm3   rm3  s_rm3   vddb 0  sg13g2_buf_1

* Row 0 of a read
vs_low   s_low   0 0
vs_high  s_high  0 {vdd}
xb_a2    a2    s_low   vddb 0  sg13g2_buf_1
xb_a3    a3    s_low   vddb 0  sg13g2_buf_1
xb_a4    a4    s_low   vddb 0  sg13g2_buf_1
xb_a5    a5    s_low   vddb 0  sg13g2_buf_1
xb_rd    rd    s_high  vddb 0  sg13g2_buf_1

* -----------------------------------------------------------------------------
*  Row decoder and timing core
* -----------------------------------------------------------------------------
xdec  a2 a3 a4 a5 wlen trip rd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+     wl12 wl13 wl14 wl15 rwl vdd_dec 0  lr_row_decoder
xtc   rwl rm0 rm1 rm2 rm3 pch_n sae trip vdd_core 0  lr_timing_core

* -----------------------------------------------------------------------------
*  Loads
* -----------------------------------------------------------------------------
* Row 0 carries its 16 cells and the canary cell, bitlines held at VDD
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
xw12   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw13   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw14   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xw15   vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_bitcell
xwk    vdd_bl vdd_bl wl0 vdd_bl 0 0  lr_canary_cell

* Five amplifiers on SAE, their data lines held near precharge through
* precharge-sized devices, 100 mV apart so each latch resolves
vdl    dl_src  0 {vdd}
vdlb   dlb_src 0 {vdd-0.1}
xpl0   dl0  0 dl_src  vdd_sa  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xplb0  dlb0 0 dlb_src vdd_sa  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcdl0  dl0  0  cparasitic c=3.5f
xcdlb0 dlb0 0  cparasitic c=3.5f
xpl1   dl1  0 dl_src  vdd_sa  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xplb1  dlb1 0 dlb_src vdd_sa  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcdl1  dl1  0  cparasitic c=3.5f
xcdlb1 dlb1 0  cparasitic c=3.5f
xpl2   dl2  0 dl_src  vdd_sa  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xplb2  dlb2 0 dlb_src vdd_sa  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcdl2  dl2  0  cparasitic c=3.5f
xcdlb2 dlb2 0  cparasitic c=3.5f
xpl3   dl3  0 dl_src  vdd_sa  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xplb3  dlb3 0 dlb_src vdd_sa  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcdl3  dl3  0  cparasitic c=3.5f
xcdlb3 dlb3 0  cparasitic c=3.5f
xpl4   dl4  0 dl_src  vdd_sa  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xplb4  dlb4 0 dlb_src vdd_sa  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcdl4  dl4  0  cparasitic c=3.5f
xcdlb4 dlb4 0  cparasitic c=3.5f
xsa0   dl0 dlb0 sae so0 sob0 vdd_sa 0  lr_sense_amp
xsa1   dl1 dlb1 sae so1 sob1 vdd_sa 0  lr_sense_amp
xsa2   dl2 dlb2 sae so2 sob2 vdd_sa 0  lr_sense_amp
xsa3   dl3 dlb3 sae so3 sob3 vdd_sa 0  lr_sense_amp
xsa4   dl4 dlb4 sae so4 sob4 vdd_sa 0  lr_sense_amp_canary
* SAE across 17 columns and its feed: 10 fF
xcsae  sae 0  cparasitic c=10f

* Copy of the trip latch with PCH_N low, which opens its loop, for the trip
* gate's DC switching point
vvm    rbl_dc 0 {vdd}
xvm    rbl_dc 0 trip_dc vddb 0  lr_trip_latch

* Storage nodes preset so no cell starts at its metastable point
.ic v(xw0.q)=0 v(xw0.qb)={vdd} v(xw1.q)=0 v(xw1.qb)={vdd} v(xw2.q)=0 v(xw2.qb)={vdd} v(xw3.q)=0 v(xw3.qb)={vdd}
.ic v(xw4.q)=0 v(xw4.qb)={vdd} v(xw5.q)=0 v(xw5.qb)={vdd} v(xw6.q)=0 v(xw6.qb)={vdd} v(xw7.q)=0 v(xw7.qb)={vdd}
.ic v(xw8.q)=0 v(xw8.qb)={vdd} v(xw9.q)=0 v(xw9.qb)={vdd} v(xw10.q)=0 v(xw10.qb)={vdd} v(xw11.q)=0 v(xw11.qb)={vdd}
.ic v(xw12.q)=0 v(xw12.qb)={vdd} v(xw13.q)=0 v(xw13.qb)={vdd} v(xw14.q)=0 v(xw14.qb)={vdd} v(xw15.q)=0 v(xw15.qb)={vdd}
.ic v(xwk.q)=0 v(xwk.qb)={vdd}

.control
set noaskquit
option numdgt=7

* switching point of the trip gate
set bad = 0
op
let vs = v(vdd_sa)
let hv = vs / 2
let lv = 0.1 * vs
let uv = 0.9 * vs
set vsup = "$&vs"
set half = "$&hv"
set lo = "$&lv"
set hi = "$&uv"
dc vvm 0 $vsup 1m
let vm = -1
meas dc vm when v(trip_dc)=$half
if vm < 0.1
  set bad = 1
end
set vmv = "$&vm"

* A 10 ps step moves the code delays by under 1 ps against 5 ps, at half the run
tran 10p 122n
let rbl_share_pct = -1
let trip_to_sae_ps = -1
let trip_to_wl_ps = -1
let rm_settle_ps = -1
let wlen_to_rwl_ps = -1
let rwl_to_wl_ps = -1
let e_core_fj = -1
let e_decoder_fj = -1
let reopen_count = 0
let d = vector(16)
let k = 0
while k < 16
  let tk = 8e-9 + k * 7e-9
  let tn = tk + 6.9e-9

* RWL at 50 % to the wordline's fall at 50 %
  let trk = -1
  let twk = -1
  meas tran trk when v(rwl)=$half rise=1 td=$&tk
  meas tran twk when v(wl0)=$half fall=1 td=$&tk
  if trk <= tk
    set bad = 1
  end
  if twk <= trk
    set bad = 1
  end
  let dly = twk - trk
  if dly > 5.1e-9
    set bad = 1
  end
  let d[k] = dly

* one SAE rise, and neither the row nor RWL reopens, through precharge
  let tsk = -1
  let tc = twk + 0.2e-9
  meas tran tsk when v(sae)=$half rise=1 td=$&tk
  if tsk <= tk
    set bad = 1
  end
  let tsf = -1
  meas tran tsf when v(sae)=$half fall=1 td=$&tsk
  if tsf <= tsk
    set bad = 1
  end
* SAE may fall after the next PCH_N edge, when the window is empty
  let tsr = tsf + 0.1e-9
  let tend = tk + 7.3e-9
  if tend > 121.9e-9
    let tend = 121.9e-9
  end
  if tsr < tend
    let smax = -1
    meas tran smax max v(sae) from=$&tsr to=$&tend
    if smax > $half
      let reopen_count = reopen_count + 1
    end
  end
  let wmax = -1
  let rmax = -1
  meas tran wmax max v(wl0) from=$&tc to=$&tn
  meas tran rmax max v(rwl) from=$&tc to=$&tn
  if wmax < 0
    set bad = 1
  end
  if rmax < 0
    set bad = 1
  end
  if wmax > $lo
    let reopen_count = reopen_count + 1
  end
  if rmax > $lo
    let reopen_count = reopen_count + 1
  end
  let k = k + 1
end

* code 7: the RBL fall and both branches after the trip
let t7 = 8e-9 + 7 * 7e-9
let tr7 = -1
let ts7 = -1
let tb7 = -1
let twf7 = -1
meas tran tr7 when v(rwl)=$half rise=1 td=$&t7
meas tran ts7 when v(sae)=$half rise=1 td=$&t7
meas tran tb7 when v(xtc.rbl)=$vmv fall=1 td=$&t7
meas tran twf7 when v(wl0)=$half fall=1 td=$&t7
if tb7 <= tr7
  set bad = 1
end
if ts7 <= tb7
  set bad = 1
end
if twf7 <= tb7
  set bad = 1
end
let rbl_share_pct = 100 * (tb7 - tr7) / (twf7 - tr7)
let trip_to_sae_ps = 1e12 * (ts7 - tb7)
let trip_to_wl_ps = 1e12 * (twf7 - tb7)

* wordline rise against RWL
let twl7 = -1
let twe7 = -1
meas tran twe7 when v(wlen)=$half rise=1 td=$&t7
meas tran twl7 when v(wl0)=$half rise=1 td=$&t7
if twe7 < t7
  set bad = 1
end
if twl7 <= twe7
  set bad = 1
end
let wlen_to_rwl_ps = 1e12 * (tr7 - twe7)
let rwl_to_wl_ps = 1e12 * (twl7 - tr7)

* RBL left at the close, against VDD
let rbl_min7 = -1
let tq7 = t7 + 5.4e-9
meas tran rbl_min7 min v(xtc.rbl) from=$&t7 to=$&tq7
if rbl_min7 < 0
  set bad = 1
end
let rbl_low_mv = 1000 * rbl_min7
let vm_mv = 1000 * $vmv

* RM 7 to 8 moves every bit: source edge at 50 % to the last enable settled
let tm8 = 8e-9 + 8 * 7e-9 - 0.65e-9
let te0 = -1
let te1 = -1
let te2 = -1
let te3 = -1
meas tran te0 when v(xtc.en0)=$hi rise=1 td=$&tm8
meas tran te1 when v(xtc.en1)=$hi rise=1 td=$&tm8
meas tran te2 when v(xtc.en2)=$hi rise=1 td=$&tm8
meas tran te3 when v(xtc.en3)=$lo fall=1 td=$&tm8
if te0 < tm8
  set bad = 1
end
if te1 < tm8
  set bad = 1
end
if te2 < tm8
  set bad = 1
end
if te3 < tm8
  set bad = 1
end
let tset = te0
if te1 > tset
  let tset = te1
end
if te2 > tset
  let tset = te2
end
if te3 > tset
  let tset = te3
end
let rm_settle_ps = 1e12 * (tset - tm8)

* energy of the code 7 access, precharge included, before RM moves
let tq = t7 + 6.25e-9
let qcore = 0
let qdec = 0
meas tran qcore integ i(vcore) from=$&t7 to=$&tq
meas tran qdec integ i(vdec) from=$&t7 to=$&tq
if qcore >= 0
  set bad = 1
end
if qdec >= 0
  set bad = 1
end
let e_core_fj = -1e15 * qcore * $vsup
let e_decoder_fj = -1e15 * qdec * $vsup

* steps and range
let min_step_pct = 1e9
let c = 0
while c < 15
  let step = 100 * (d[c + 1] - d[c]) / d[c]
  if step < min_step_pct
    let min_step_pct = step
  end
  let c = c + 1
end
let range_ratio = d[15] / d[0]

if $bad = 1
  echo "ERROR: a measure found no event"
  quit 1
end
let delay_code0_ps = 1e12 * d[0]
let delay_code1_ps = 1e12 * d[1]
let delay_code2_ps = 1e12 * d[2]
let delay_code3_ps = 1e12 * d[3]
let delay_code4_ps = 1e12 * d[4]
let delay_code5_ps = 1e12 * d[5]
let delay_code6_ps = 1e12 * d[6]
let delay_code7_ps = 1e12 * d[7]
let delay_code8_ps = 1e12 * d[8]
let delay_code9_ps = 1e12 * d[9]
let delay_code10_ps = 1e12 * d[10]
let delay_code11_ps = 1e12 * d[11]
let delay_code12_ps = 1e12 * d[12]
let delay_code13_ps = 1e12 * d[13]
let delay_code14_ps = 1e12 * d[14]
let delay_code15_ps = 1e12 * d[15]
print delay_code0_ps delay_code1_ps delay_code2_ps delay_code3_ps delay_code4_ps delay_code5_ps delay_code6_ps delay_code7_ps
print delay_code8_ps delay_code9_ps delay_code10_ps delay_code11_ps delay_code12_ps delay_code13_ps delay_code14_ps delay_code15_ps
print trip_to_wl_ps trip_to_sae_ps rbl_share_pct min_step_pct range_ratio rm_settle_ps
print wlen_to_rwl_ps rwl_to_wl_ps vm_mv rbl_low_mv reopen_count e_core_fj e_decoder_fj
.endc

.end
