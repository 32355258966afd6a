* lucidread sense amplifier offset testbench
* =============================================================================
*  sense_offset.sp               input offset of lr_sense_amp
* =============================================================================

.include ../build/cells/lr_sense_amp.spice
.include ../build/cells/lr_dout_latch.spice

* -----------------------------------------------------------------------------
*  Data lines
* -----------------------------------------------------------------------------
* Both lines sit just under VDD, as after precharge and a short split. The
* 10 kohm feed is slow against the sense time, so the lines float as in a read.
.param dvin = 0
.param vcm  = {vdd - 0.08}
vsup  vdd     0  {vdd}
vdl   dl_in   0  {vcm + dvin/2}
vdlb  dlb_in  0  {vcm - dvin/2}
rdl   dl_in   dl   10k
rdlb  dlb_in  dlb  10k
cdl   dl      0  20f
cdlb  dlb     0  20f

* -----------------------------------------------------------------------------
*  Sense enable and loads
* -----------------------------------------------------------------------------
vsae  sae_in  0  pulse(0 {vdd} 1n 100p 100p 3n 8n)
rsae  sae_in  sae  200
vrd   rd_in   0  {vdd}
rrd   rd_in   rd   200
xsa   dl dlb sae so sob vdd 0  lr_sense_amp
xlat  so sob rd q vdd 0  lr_dout_latch
* 10 fF of wire and the input of one sg13g2_buf_1
cq    q       0  12f

.control
option numdgt=7
op
let vmax = v(vdd)
set half = "$&vmax"
let half = $half / 2
set half = "$&half"

* Vectors live in one plot each, so the search state is kept in variables.
* bracket: +100 mV must read 1, -100 mV must read 0
alterparam dvin = 0.1
reset
tran 5p 2.5n
let decision = v(so)[length(v(so)) - 1] - v(sob)[length(v(sob)) - 1]
set high_end = "$&decision"
alterparam dvin = -0.1
reset
tran 5p 2.5n
let decision = v(so)[length(v(so)) - 1] - v(sob)[length(v(sob)) - 1]
set low_end = "$&decision"

set bracketed = 0
if $high_end > $half
  if $low_end < -$half
    set bracketed = 1
  end
end
if $bracketed = 1
  * bisection to 0.2 mV
  set lo = -0.1
  set hi = 0.1
  set undecided = 0
  repeat 10
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alterparam dvin = $mid
    reset
    tran 5p 2.5n
    let decision = v(so)[length(v(so)) - 1] - v(sob)[length(v(sob)) - 1]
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
  let offset = 500 * ($lo + $hi)
  echo offset_mv = $&offset
  echo undecided_steps = $undecided
else
  echo error: the amplifier did not resolve both ends of the +/- 100 mV range
end
.endc
.end
