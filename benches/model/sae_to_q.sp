* lucidread model parameters: SAE to Q
* =============================================================================
*  sae_to_q.sp                   amplifier, output latch and Q load
* =============================================================================
.include @HEADER@
.include @NETLIST@

* Data-line levels at SAE of the calibrated code, from the chain run
.param dl_low={vdd-0.3} dl_high={vdd}
@PARAMS@

* -----------------------------------------------------------------------------
*  Supplies
* -----------------------------------------------------------------------------
vdd    vddm 0 {vdd}
vbench vddb 0 {vdd}
vbl    vdd_bl 0 {vdd}

* -----------------------------------------------------------------------------
*  Stimulus through kit buffers
* -----------------------------------------------------------------------------
* TRIP rises at 1 ns, as the trip latch sets
vs_trip  s_trip  0 pwl(0 0 1n 0 1.1n {vdd})
xb_trip  trip    s_trip  vddb 0  sg13g2_buf_1
vs_high  s_high  0 {vdd}
vs_low   s_low   0 0
xb_rd    rd      s_high  vddb 0  sg13g2_buf_1
xb_sel   sel     s_high  vddb 0  sg13g2_buf_2
xb_seln  sel_n   s_low   vddb 0  sg13g2_buf_2
xb_pch   pch_n   s_high  vddb 0  sg13g2_buf_8
xb_wden  wden    s_low   vddb 0  sg13g2_buf_1

* Data lines held at the split through 10 kohm, slow against the sense time
vzl      zero_low  0 {dl_low}
vzh      zero_high 0 {dl_high}
rz       zero_low  dlz   10k
rzb      zero_high dlbz  10k
vol      one_low   0 {dl_low}
voh      one_high  0 {dl_high}
ro       one_high  dlo   10k
rob      one_low   dlbo  10k

* -----------------------------------------------------------------------------
*  SAE driver and its five amplifiers
* -----------------------------------------------------------------------------
xsae   trip sae vddm 0  lr_sae_driver
xcsae  sae 0  cparasitic c=10f

* A bit reading 0 and a bit reading 1, each with its data line as in a column
xsaz   dlz dlbz sae soz sobz vddm 0  lr_sense_amp
xlatz  soz sobz rd qz vddm 0  lr_dout_latch
xwdz   dlz dlbz vdd_bl wden pch_n vddm 0  lr_write_driver
xmuxz  blz blbz vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl sel 0 0 0 sel_n vddm vddm vddm
+      dlz dlbz vddm 0  lr_colmux
xcdlz  dlz  0  cparasitic c=3.5f
xcdlbz dlbz 0  cparasitic c=3.5f
xpz    blz blbz pch_n vddm  lr_precharge
xcblz  blz  0  cparasitic c=7.7f
xcblbz blbz 0  cparasitic c=7.7f
xbz0   blz blbz 0 vddm 0 0  lr_bitcell
xbz1   blz blbz 0 vddm 0 0  lr_bitcell
xbz2   blz blbz 0 vddm 0 0  lr_bitcell
xbz3   blz blbz 0 vddm 0 0  lr_bitcell
xbz4   blz blbz 0 vddm 0 0  lr_bitcell
xbz5   blz blbz 0 vddm 0 0  lr_bitcell
xbz6   blz blbz 0 vddm 0 0  lr_bitcell
xbz7   blz blbz 0 vddm 0 0  lr_bitcell
xbz8   blz blbz 0 vddm 0 0  lr_bitcell
xbz9   blz blbz 0 vddm 0 0  lr_bitcell
xbz10  blz blbz 0 vddm 0 0  lr_bitcell
xbz11  blz blbz 0 vddm 0 0  lr_bitcell
xbz12  blz blbz 0 vddm 0 0  lr_bitcell
xbz13  blz blbz 0 vddm 0 0  lr_bitcell
xbz14  blz blbz 0 vddm 0 0  lr_bitcell
xbz15  blz blbz 0 vddm 0 0  lr_bitcell

xsao   dlo dlbo sae soo sobo vddm 0  lr_sense_amp
xlato  soo sobo rd qo vddm 0  lr_dout_latch
xwdo   dlo dlbo vdd_bl wden pch_n vddm 0  lr_write_driver
xmuxo  blo blbo vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl vdd_bl sel 0 0 0 sel_n vddm vddm vddm
+      dlo dlbo vddm 0  lr_colmux
xcdlo  dlo  0  cparasitic c=3.5f
xcdlbo dlbo 0  cparasitic c=3.5f
xpo    blo blbo pch_n vddm  lr_precharge
xcblo  blo  0  cparasitic c=7.7f
xcblbo blbo 0  cparasitic c=7.7f
xbo0   blo blbo 0 vddm 0 0  lr_bitcell
xbo1   blo blbo 0 vddm 0 0  lr_bitcell
xbo2   blo blbo 0 vddm 0 0  lr_bitcell
xbo3   blo blbo 0 vddm 0 0  lr_bitcell
xbo4   blo blbo 0 vddm 0 0  lr_bitcell
xbo5   blo blbo 0 vddm 0 0  lr_bitcell
xbo6   blo blbo 0 vddm 0 0  lr_bitcell
xbo7   blo blbo 0 vddm 0 0  lr_bitcell
xbo8   blo blbo 0 vddm 0 0  lr_bitcell
xbo9   blo blbo 0 vddm 0 0  lr_bitcell
xbo10  blo blbo 0 vddm 0 0  lr_bitcell
xbo11  blo blbo 0 vddm 0 0  lr_bitcell
xbo12  blo blbo 0 vddm 0 0  lr_bitcell
xbo13  blo blbo 0 vddm 0 0  lr_bitcell
xbo14  blo blbo 0 vddm 0 0  lr_bitcell
xbo15  blo blbo 0 vddm 0 0  lr_bitcell

* The other two bits and the canary, data lines held 100 mV apart
vdl    dl_src  0 {vdd}
vdlb   dlb_src 0 {vdd-0.1}
xpl2   dl2  0 dl_src  vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xplb2  dlb2 0 dlb_src vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpl3   dl3  0 dl_src  vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xplb3  dlb3 0 dlb_src vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xplk   dlk  0 dl_src  vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xplbk  dlbk 0 dlb_src vddm  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsa2   dl2 dlb2 sae so2 sob2 vddm 0  lr_sense_amp
xsa3   dl3 dlb3 sae so3 sob3 vddm 0  lr_sense_amp
xsak   dlk dlbk sae sok sobk vddm 0  lr_sense_amp_canary

* Q loads: a kit buffer input and 10 fF of wire
xlqz   qlz qz vddb 0  sg13g2_buf_1
xcqz   qz  0  cparasitic c=10f
xcqlz  qlz 0  cparasitic c=2f
xlqo   qlo qo vddb 0  sg13g2_buf_1
xcqo   qo  0  cparasitic c=10f
xcqlo  qlo 0  cparasitic c=2f

* -----------------------------------------------------------------------------
*  Stored data
* -----------------------------------------------------------------------------
* Each latch starts on the other value, so both Q edges are timed
.ic v(xlatz.x)={vdd} v(xlatz.xb)=0 v(xlato.x)=0 v(xlato.xb)={vdd}
.ic v(xbz0.q)={vdd} v(xbz0.qb)=0 v(xbz1.q)={vdd} v(xbz1.qb)=0 v(xbz2.q)={vdd} v(xbz2.qb)=0 v(xbz3.q)={vdd} v(xbz3.qb)=0
.ic v(xbz4.q)={vdd} v(xbz4.qb)=0 v(xbz5.q)={vdd} v(xbz5.qb)=0 v(xbz6.q)={vdd} v(xbz6.qb)=0 v(xbz7.q)={vdd} v(xbz7.qb)=0
.ic v(xbz8.q)={vdd} v(xbz8.qb)=0 v(xbz9.q)={vdd} v(xbz9.qb)=0 v(xbz10.q)={vdd} v(xbz10.qb)=0 v(xbz11.q)={vdd} v(xbz11.qb)=0
.ic v(xbz12.q)={vdd} v(xbz12.qb)=0 v(xbz13.q)={vdd} v(xbz13.qb)=0 v(xbz14.q)={vdd} v(xbz14.qb)=0 v(xbz15.q)={vdd} v(xbz15.qb)=0
.ic v(xbo0.q)=0 v(xbo0.qb)={vdd} v(xbo1.q)=0 v(xbo1.qb)={vdd} v(xbo2.q)=0 v(xbo2.qb)={vdd} v(xbo3.q)=0 v(xbo3.qb)={vdd}
.ic v(xbo4.q)=0 v(xbo4.qb)={vdd} v(xbo5.q)=0 v(xbo5.qb)={vdd} v(xbo6.q)=0 v(xbo6.qb)={vdd} v(xbo7.q)=0 v(xbo7.qb)={vdd}
.ic v(xbo8.q)=0 v(xbo8.qb)={vdd} v(xbo9.q)=0 v(xbo9.qb)={vdd} v(xbo10.q)=0 v(xbo10.qb)={vdd} v(xbo11.q)=0 v(xbo11.qb)={vdd}
.ic v(xbo12.q)=0 v(xbo12.qb)={vdd} v(xbo13.q)=0 v(xbo13.qb)={vdd} v(xbo14.q)=0 v(xbo14.qb)={vdd} v(xbo15.q)=0 v(xbo15.qb)={vdd}

* -----------------------------------------------------------------------------
*  Analysis
* -----------------------------------------------------------------------------
.tran 5p 3n
.save v(sae) v(qz) v(qo) v(dlz) v(dlbz)

.meas tran sae_to_q_fall trig v(sae) val='vdd/2' rise=1 targ v(qz) val='vdd/2' fall=1
.meas tran sae_to_q_rise trig v(sae) val='vdd/2' rise=1 targ v(qo) val='vdd/2' rise=1

.end
