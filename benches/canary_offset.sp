* lucidread canary amplifier offset testbench
* =============================================================================
*  canary_offset.sp              skew and offset of lr_sense_amp_canary
* =============================================================================

.include ../build/cells/lr_sense_amp_canary.spice
.include ../build/cells/lr_dout_latch.spice

* -----------------------------------------------------------------------------
*  Data lines
* -----------------------------------------------------------------------------
* DLB stays at the precharge level and DL falls by dvin, as in a read of the
* canary's stored 0. The 10 kohm feed is slow against the sense time, so the
* lines float as in a read.
.param dvin = 0
vsup  vdd     0  {vdd}
vdl   dl_in   0  {vdd - dvin}
vdlb  dlb_in  0  {vdd}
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
xsa   dl dlb sae so sob vdd 0  lr_sense_amp_canary
xlat  so sob rd q vdd 0  lr_dout_latch
* 2 fF of wire and the FSM's input gate
cq    q       0  4f

.control
option numdgt=7
op
let vmax = v(vdd)
set half = "$&vmax"
let half = $half / 2
set half = "$&half"

* Vectors live in one plot each, so the search state is kept in variables.
* bracket: DL 100 mV above DLB must read 1, 300 mV below must read 0
alterparam dvin = -0.1
reset
tran 5p 2.5n
let decision = v(so)[length(v(so)) - 1] - v(sob)[length(v(sob)) - 1]
set low_end = "$&decision"
alterparam dvin = 0.3
reset
tran 5p 2.5n
let decision = v(so)[length(v(so)) - 1] - v(sob)[length(v(sob)) - 1]
set high_end = "$&decision"

set bracketed = 0
if $low_end > $half
  if $high_end < -$half
    set bracketed = 1
  end
end
if $bracketed = 1
  * bisection to 0.2 mV; offset_mv is the DL split below DLB at which the
  * canary starts to read its 0
  set lo = -0.1
  set hi = 0.3
  set undecided = 0
  repeat 11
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
      set lo = "$mid"
    else
      set hi = "$mid"
    end
  end
  let offset = 500 * ($lo + $hi)
  echo offset_mv = $&offset
  * one sample's effective skew; its mean over the samples is the canary's s
  echo skew_mv = $&offset
  echo undecided_steps = $undecided
else
  echo error: the amplifier did not read 1 at -100 mV and 0 at 300 mV
end
.endc
.end
