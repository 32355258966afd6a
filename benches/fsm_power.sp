* fsm_power.sp: calibration FSM on its switched rail, trim register and isolation

* =============================================================================
*  fsm_power.sp                  FSM power domain, sleep and wake by reset
* =============================================================================

.include ../netlist/lr_cal_domain.sp
.include ../build/rtl/lr_cal_fsm.spice

* -----------------------------------------------------------------------------
*  Supplies
* -----------------------------------------------------------------------------
* The bench buffers, the canary stand-in and the output loads sit on their
* own supply, so the domain's current is read alone.
* Both supplies ramp up from 0 V with RST_N low. At ss_cold the operating
* point with the supplies up failed every stepping method, while the
* all-zero one is immediate and the reset sets every latch on the way up.
vdomain vddd 0 pwl(0 0 5n {vdd})
vbench  vddb 0 pwl(0 0 5n {vdd})

* -----------------------------------------------------------------------------
*  Stimulus through kit buffers
* -----------------------------------------------------------------------------
* The clock runs to 170 ns, stops low for the standby window, and runs again
* from 235 ns. RST_N pulses low for one cycle (230 to 240 ns) with the rail
* off, and the FSM calibrates a second time.
vs_clk   s_clk   0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vs_run   s_run   0 pwl(0 0 5n {vdd} 171n {vdd} 171.1n 0 232n 0 232.1n {vdd})
xb_gate  clk_gated s_clk s_run vddb 0 sg13g2_and2_1
xb_clk   clk     clk_gated vddb 0 sg13g2_buf_1
vs_rst_n s_rst_n 0 pwl(0 0 12n 0 12.1n {vdd} 230n {vdd} 230.1n 0 240n 0 240.1n {vdd})
xb_rst_n rst_n   s_rst_n vddb 0 sg13g2_buf_1

* Canary stand-in: the stored 0 reads back once RM is 3 or more, so the
* first code that passes is 3 and the held code is 4. The step from 3 to 4
* moves three RM bits on the edge before READY closes the trim register.
xcanary_or   rm_high  rm2 rm3 vddb 0 sg13g2_or2_1
xcanary_gate canary_n rm1 rm0 rm_high vddb 0 sg13g2_a21oi_1
xb_canary    canary_q canary_n vddb 0 sg13g2_buf_1

* -----------------------------------------------------------------------------
*  Domain and loads
* -----------------------------------------------------------------------------
xdomain clk rst_n canary_q cal cal_ce cal_we rm0 rm1 rm2 rm3 ready cal_fail
+ vddd 0 lr_cal_domain

* A few fF of wire and one kit gate input on every output, as in the macro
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

* -----------------------------------------------------------------------------
*  Analysis
* -----------------------------------------------------------------------------
* KLU is used because Sparse 1.3 spends over half of a cold run factoring
* the matrix, while KLU takes the same steps to the same figures. The time
* step is capped at 0.2 ns: with a cap of 1 ns or 0.5 ns it collapsed in the
* bench's clock gate (xb_gate) within the first 15 ns at ss_cold or sf_cold.
.option klu
.tran 20p 370n 0 0.2n
.save v(clk) v(rst_n) v(cal) v(cal_ce) v(cal_we) v(ready) v(cal_fail)
.save v(rm0) v(rm1) v(rm2) v(rm3) i(vdomain) v(vddd)
.save v(xdomain.vdd_cal) v(xdomain.fsm_rm0) v(xdomain.fsm_rm1) v(xdomain.fsm_rm2) v(xdomain.fsm_rm3)
.save @n.xdomain.xrail_switch.xmph1.nsg13_lv_pmos[ids] @n.xdomain.xrail_switch.xmncl.nsg13_lv_nmos[ids]

.control
option numdgt=7
run
let vmax = vecmax(v(vddd))
let lo = 0.2 * vmax
let hi = 0.8 * vmax
let half = 0.5 * vmax
set half = "$&half"

* first READY
meas tran t_ready when v(ready)=$half rise=1
if t_ready > 0
  let t_code = t_ready - 2n
  let t_off = t_ready + 30n
  set t_code = "$&t_code"
  set t_off = "$&t_off"

  * code the FSM reached, and the code the trim register holds
  meas tran fsm_bit0 find v(xdomain.fsm_rm0) at=$t_code
  meas tran fsm_bit1 find v(xdomain.fsm_rm1) at=$t_code
  meas tran fsm_bit2 find v(xdomain.fsm_rm2) at=$t_code
  meas tran fsm_bit3 find v(xdomain.fsm_rm3) at=$t_code
  meas tran held_bit0 find v(rm0) at=225n
  meas tran held_bit1 find v(rm1) at=225n
  meas tran held_bit2 find v(rm2) at=225n
  meas tran held_bit3 find v(rm3) at=225n
  let bit0 = fsm_bit0 gt half
  let bit1 = fsm_bit1 gt half
  let bit2 = fsm_bit2 gt half
  let bit3 = fsm_bit3 gt half
  let reached = bit0 + 2 * bit1 + 4 * bit2 + 8 * bit3
  let held = (held_bit0 gt half) + 2 * (held_bit1 gt half) + 4 * (held_bit2 gt half) + 8 * (held_bit3 gt half)
  let code_held_error = abs(held - reached)
  echo cal_code = $&held
  echo code_held_error = $&code_held_error

  * rail, header and clamp three cycles after READY
  meas tran rail_off find v(xdomain.vdd_cal) at=$t_off
  * the currents are averaged over one clock cycle, since every clock edge
  * couples a little charge into the dead rail
  let t_end = t_ready + 40n
  set t_end = "$&t_end"
  meas tran header_a avg @n.xdomain.xrail_switch.xmph1.nsg13_lv_pmos[ids] from=$t_off to=$t_end
  meas tran clamp_a avg @n.xdomain.xrail_switch.xmncl.nsg13_lv_nmos[ids] from=$t_off to=$t_end
  let header_off_na = 1e9 * abs(header_a)
  let clamp_na = 1e9 * abs(clamp_a)
  * a clamped rail can settle a few microvolts below ground, so its size is printed
  let rail_off_v = abs(rail_off)
  echo rail_off_v = $&rail_off_v
  echo header_off_na = $&header_off_na
  echo clamp_na = $&clamp_na

  * expected levels of cal cal_ce cal_we ready cal_fail rm0 rm1 rm2 rm3
  compose asleep values 0 0 0 1 0 $&bit0 $&bit1 $&bit2 $&bit3
  compose awake values 1 0 0 0 0 1 1 1 1
  let undefined = 0
  let wrong = 0

  * outputs with the rail off, clock running and stopped
  let t_check = t_ready + 30n
  set checks = ( "$&t_check" )
  let t_check = t_ready + 60n
  set checks = ( $checks "$&t_check" )
  set checks = ( $checks 210n 229n )
  foreach t $checks
    let bit = 0
    foreach node cal cal_ce cal_we ready cal_fail rm0 rm1 rm2 rm3
      meas tran level find v($node) at=$t
      if level > lo
        if level < hi
          let undefined = undefined + 1
        end
      end
      if (level gt half) ne asleep[bit]
        let wrong = wrong + 1
      end
      let bit = bit + 1
    end
  end

  * outputs from two cycles after the reset
  * No checkpoint falls in the first two cycles after the reset. The trim
  * register clears and CAL rises to the FSM's reset level while the rail
  * wakes, and that edge comes 4 to 6 ns after RST_N falls, so a fixed point
  * there lands on it at some corner. The outputs hold their reset levels at
  * the first checkpoint.
  let point = 0
  foreach t 250n 260n 270n
    let bit = 0
    foreach node cal cal_ce cal_we ready cal_fail rm0 rm1 rm2 rm3
      meas tran level find v($node) at=$t
      if level > lo
        if level < hi
          let undefined = undefined + 1
        end
      end
      if point = 0
        if (level gt half) ne awake[bit]
          let wrong = wrong + 1
        end
      end
      let bit = bit + 1
    end
    let point = point + 1
  end
  echo undefined_outputs = $&undefined
  echo wrong_level_outputs = $&wrong
else
  echo error: READY never rose, so no figure can be taken
end

* whole domain, clock stopped and rail off
meas tran i_standby avg i(vdomain) from=200n to=220n
let domain_standby_na = -1e9 * i_standby
echo domain_standby_na = $&domain_standby_na

* wake after the reset
meas tran t_reset when v(rst_n)=$half fall=1 from=220n
meas tran t_cal_up when v(cal)=$half rise=1 from=220n
if t_cal_up > t_reset
  let wake_ns = 1e9 * (t_cal_up - t_reset)
  echo wake_ns = $&wake_ns
else
  echo error: CAL did not rise after the reset
end

* calibration after the reset, read with the rail off again
meas tran t_ready2 when v(ready)=$half rise=1 from=240n
if t_ready2 > 0
  meas tran again_bit0 find v(rm0) at=369n
  meas tran again_bit1 find v(rm1) at=369n
  meas tran again_bit2 find v(rm2) at=369n
  meas tran again_bit3 find v(rm3) at=369n
  let held2 = (again_bit0 gt half) + 2 * (again_bit1 gt half) + 4 * (again_bit2 gt half) + 8 * (again_bit3 gt half)
  echo recal_code = $&held2
else
  echo error: READY did not rise again after the reset
end
.endc

.end
