* lucidread model parameters: amplifier offsets
* =============================================================================
*  offset.sp                     array and canary amplifier thresholds
* =============================================================================
.include @HEADER@
.include @NETLIST@

.param dvin = 0
.param dvk  = 0
.param vcm  = {vdd - 0.08}

* -----------------------------------------------------------------------------
*  Supplies
* -----------------------------------------------------------------------------
vsup   vdd    0  {vdd}

* -----------------------------------------------------------------------------
*  Array amplifier
* -----------------------------------------------------------------------------
* As in benches/sense_offset.sp, both lines sit just under VDD and are fed
* through 10 kohm, which is slow against the sense time.
vdl   dl_in   0  {vcm + dvin/2}
vdlb  dlb_in  0  {vcm - dvin/2}
rdl   dl_in   dl   10k
rdlb  dlb_in  dlb  10k
cdl   dl      0  20f
cdlb  dlb     0  20f
vsae  sae_in  0  pulse(0 {vdd} 1n 100p 100p 3n 8n)
rsae  sae_in  sae  200
vrd   rd_in   0  {vdd}
rrd   rd_in   rd   200
xsa   dl dlb sae so sob vdd 0  lr_sense_amp
xlat  so sob rd q vdd 0  lr_dout_latch
cq    q       0  12f

* -----------------------------------------------------------------------------
*  Canary amplifier
* -----------------------------------------------------------------------------
* The same feed, with DLB at VDD and DL below it, as the stored 0 reads. Its
* threshold here sets only the spread, since canary_skew.sp rates the skew
* with the column's own load.
vkl    dlk_in   0  {vdd + dvk}
vklb   dlbk_in  0  {vdd}
rkl    dlk_in   dlk   10k
rklb   dlbk_in  dlbk  10k
ckl    dlk      0  20f
cklb   dlbk     0  20f
rksae  sae_in   saek  200
xsak   dlk dlbk saek sok sobk vdd 0  lr_sense_amp_canary
xlatk  sok sobk rd qk vdd 0  lr_dout_latch
cqk    qk       0  2f

.save v(vdd) v(so) v(sob) v(sok) v(sobk)

* -----------------------------------------------------------------------------
*  Bisection
* -----------------------------------------------------------------------------
* Vectors live in one plot each, so the search state is kept in variables.
* Both thresholds are bisected together, 11 steps each: 0.1 mV for the
* array amplifier over +/-100 mV, 0.2 mV for the canary over -400 to 0 mV.
.control
option numdgt=7
op
let vmax = v(vdd)
let hv = vmax / 2
set half = "$&hv"

* bracket: the array amplifier reads 1 at +100 mV and 0 at -100 mV,
* the canary reads 1 at 0 mV and 0 at -400 mV
alterparam dvin = 0.1
alterparam dvk = 0
reset
tran 5p 2.5n
let last = length(v(so)) - 1
let decision = v(so)[last] - v(sob)[last]
set array_high = "$&decision"
let decision = v(sok)[last] - v(sobk)[last]
set canary_high = "$&decision"
alterparam dvin = -0.1
alterparam dvk = -0.4
reset
tran 5p 2.5n
let last = length(v(so)) - 1
let decision = v(so)[last] - v(sob)[last]
set array_low = "$&decision"
let decision = v(sok)[last] - v(sobk)[last]
set canary_low = "$&decision"

set bracketed = 0
if $array_high > $half
  if $array_low < -$half
    if $canary_high > $half
      if $canary_low < -$half
        set bracketed = 1
      end
    end
  end
end
if $bracketed = 0
  echo "ERROR: an amplifier did not resolve both ends of its range"
  quit 1
end

set lo = -0.1
set hi = 0.1
set klo = -0.4
set khi = 0
set undecided = 0
repeat 11
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  let kmid = ($klo + $khi) / 2
  set kmid = "$&kmid"
  alterparam dvin = $mid
  alterparam dvk = $kmid
  reset
  tran 5p 2.5n
  let last = length(v(so)) - 1
  let decision = v(so)[last] - v(sob)[last]
  let kdecision = v(sok)[last] - v(sobk)[last]
  if abs(decision) < $half
    let count = $undecided + 1
    set undecided = "$&count"
  end
  if abs(kdecision) < $half
    let count = $undecided + 1
    set undecided = "$&count"
  end
  if decision > 0
    set hi = "$mid"
  else
    set lo = "$mid"
  end
  if kdecision > 0
    set khi = "$kmid"
  else
    set klo = "$kmid"
  end
end
let offset = 500 * ($lo + $hi)
let canary = 500 * ($klo + $khi)
echo "offset $&offset $&canary $undecided"
.endc

.end
