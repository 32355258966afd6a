* lucidread model parameters: canary skew in its column
* =============================================================================
*  canary_skew.sp                data-line split the canary amplifier needs
* =============================================================================
.include @HEADER@
.include @NETLIST@

.param dvk = 0

* -----------------------------------------------------------------------------
*  Supplies
* -----------------------------------------------------------------------------
vsup   vdd    0  {vdd}

* -----------------------------------------------------------------------------
*  Canary amplifier and its column
* -----------------------------------------------------------------------------
* DL falls alone, as the stored 0 pulls it, and DLB stays at VDD. The
* amplifier sees its column's mux, bitlines, write driver and wire.
vdl    dl_in   0  {vdd + dvk}
vdlb   dlb_in  0  {vdd}
rdl    dl_in   dl      10k
rdlb   dlb_in  dlb     10k
vsae   sae_in  0  pulse(0 {vdd} 1n 100p 100p 3n 8n)
rsae   sae_in  sae     200
vrd    rd_in   0  {vdd}
rrd    rd_in   rd      200
voff   off_in  0  0
roff   off_in  off     200
vpch   pch_in  0  {vdd}
rpch   pch_in  pch_n   200
xsa    dl dlb sae so sob vdd 0  lr_sense_amp_canary
xlat   so sob rd q vdd 0  lr_dout_latch
cq     q  0  2f

* Column: write driver off, mux leg 0 on, bitlines with precharge off
xwd    dl dlb 0 off pch_n vdd 0  lr_write_driver
xmux   bl blb vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 vdd vdd vdd dl dlb vdd 0  lr_colmux
xcdl   dl   0  cparasitic c=3.5f
xcdlb  dlb  0  cparasitic c=3.5f
xpre   bl blb pch_n vdd  lr_precharge
xcbl   bl   0  cparasitic c=7.7f
xcblb  blb  0  cparasitic c=7.7f
xk0    bl blb off vdd 0 0  lr_canary_cell
xk1    bl blb off vdd 0 0  lr_canary_cell
xk2    bl blb off vdd 0 0  lr_canary_cell
xk3    bl blb off vdd 0 0  lr_canary_cell
xk4    bl blb off vdd 0 0  lr_canary_cell
xk5    bl blb off vdd 0 0  lr_canary_cell
xk6    bl blb off vdd 0 0  lr_canary_cell
xk7    bl blb off vdd 0 0  lr_canary_cell
xk8    bl blb off vdd 0 0  lr_canary_cell
xk9    bl blb off vdd 0 0  lr_canary_cell
xk10   bl blb off vdd 0 0  lr_canary_cell
xk11   bl blb off vdd 0 0  lr_canary_cell
xk12   bl blb off vdd 0 0  lr_canary_cell
xk13   bl blb off vdd 0 0  lr_canary_cell
xk14   bl blb off vdd 0 0  lr_canary_cell
xk15   bl blb off vdd 0 0  lr_canary_cell

* Every canary cell holds 1
.ic v(xk0.q)={vdd} v(xk0.qb)=0 v(xk1.q)={vdd} v(xk1.qb)=0 v(xk2.q)={vdd} v(xk2.qb)=0 v(xk3.q)={vdd} v(xk3.qb)=0
.ic v(xk4.q)={vdd} v(xk4.qb)=0 v(xk5.q)={vdd} v(xk5.qb)=0 v(xk6.q)={vdd} v(xk6.qb)=0 v(xk7.q)={vdd} v(xk7.qb)=0
.ic v(xk8.q)={vdd} v(xk8.qb)=0 v(xk9.q)={vdd} v(xk9.qb)=0 v(xk10.q)={vdd} v(xk10.qb)=0 v(xk11.q)={vdd} v(xk11.qb)=0
.ic v(xk12.q)={vdd} v(xk12.qb)=0 v(xk13.q)={vdd} v(xk13.qb)=0 v(xk14.q)={vdd} v(xk14.qb)=0 v(xk15.q)={vdd} v(xk15.qb)=0

.save v(vdd) v(so) v(sob)

* -----------------------------------------------------------------------------
*  Bisection
* -----------------------------------------------------------------------------
* Vectors live in one plot each, so the search state is kept in variables.
* 11 steps over -400 to 0 mV leave 0.2 mV.
.control
option numdgt=7
op
let vmax = v(vdd)
let hv = vmax / 2
set half = "$&hv"

* bracket: the canary reads 1 at 0 mV and the stored 0 at -400 mV
alterparam dvk = 0
reset
tran 5p 2.5n
let last = length(v(so)) - 1
let decision = v(so)[last] - v(sob)[last]
set high_end = "$&decision"
alterparam dvk = -0.4
reset
tran 5p 2.5n
let last = length(v(so)) - 1
let decision = v(so)[last] - v(sob)[last]
set low_end = "$&decision"

set bracketed = 0
if $high_end > $half
  if $low_end < -$half
    set bracketed = 1
  end
end
if $bracketed = 0
  echo "ERROR: the canary amplifier did not resolve both ends of its range"
  quit 1
end

set lo = -0.4
set hi = 0
set undecided = 0
repeat 11
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam dvk = $mid
  reset
  tran 5p 2.5n
  let last = length(v(so)) - 1
  let decision = v(so)[last] - v(sob)[last]
  if abs(decision) < $half
    let count = $undecided + 1
    set undecided = "$&count"
  end
  if decision > 0
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
let threshold = 500 * ($lo + $hi)
echo "skew $&threshold $undecided"
.endc

.end
