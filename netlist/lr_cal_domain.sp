* =============================================================================
*  lr_cal_domain.sp              calibration FSM on its switched rail
* =============================================================================

.subckt lr_cal_domain CLK RST_N CANARY_Q CAL CAL_CE CAL_WE RM0 RM1 RM2 RM3
+ READY CAL_FAIL VDD VSS

* -----------------------------------------------------------------------------
*  Power switch
* -----------------------------------------------------------------------------
* The held READY puts the rail to sleep. RAIL_OK rises only once the header
* is on and VDD_CAL has passed its sense threshold, and it falls as soon as
* the header starts to turn off, before the rail moves.
xrail_switch           READY        RAIL_OK      VDD_CAL                                VDD     VSS  lr_cal_header

* FSM rail: wire and the kit cells' own diffusion, plus a MIM capacitor
* that carries the clock-edge current peaks through the header.
xrail_wire             VDD_CAL      VSS  cparasitic c=20f
xrail_decap            VDD_CAL      VSS  cap_cmim w=10u l=10u

* -----------------------------------------------------------------------------
*  FSM and its clock gate, on VDD_CAL
* -----------------------------------------------------------------------------
* The FSM stays in reset until its rail is good, so a reset that comes while
* the rail is off starts it from a known state.
xfsm_reset             RST_N        RAIL_OK      FSM_RST_N                              VDD     VSS  lr_and2

xfsm_ready_inverter    FSM_READY    FSM_READY_N                                         VDD_CAL VSS  lr_inv
xfsm_clock_gate        CLK          FSM_READY_N  FSM_CLK                                VDD_CAL VSS  lr_icg
xfsm                   FSM_CLK   FSM_RST_N CANARY_Q FSM_CAL FSM_CAL_CE FSM_CAL_WE
+                      FSM_RM0   FSM_RM1  FSM_RM2  FSM_RM3  FSM_READY FSM_CAL_FAIL
+                      VDD_CAL   VSS  lr_cal_fsm

* -----------------------------------------------------------------------------
*  Trim register, on VDD
* -----------------------------------------------------------------------------
* The latches follow the FSM while its rail is good and close when READY
* arrives. The FSM sets the held code one edge before READY, so RM is
* already final when they close. RST_N low clears them, which drops READY
* and wakes the rail.
xready_inverter        READY        READY_N                                             VDD     VSS  lr_inv
xtrim_enable           FSM_RST_N    READY_N      TRIM_EN                                VDD     VSS  lr_and2
xtrim_enable_inverter  TRIM_EN      TRIM_EN_N                                           VDD     VSS  lr_inv

xtrim_rm0              FSM_RM0      TRIM_EN      TRIM_EN_N    RST_N        RM0          VDD     VSS  lr_trim_latch
xtrim_rm1              FSM_RM1      TRIM_EN      TRIM_EN_N    RST_N        RM1          VDD     VSS  lr_trim_latch
xtrim_rm2              FSM_RM2      TRIM_EN      TRIM_EN_N    RST_N        RM2          VDD     VSS  lr_trim_latch
xtrim_rm3              FSM_RM3      TRIM_EN      TRIM_EN_N    RST_N        RM3          VDD     VSS  lr_trim_latch
xtrim_ready            FSM_READY    TRIM_EN      TRIM_EN_N    RST_N        READY        VDD     VSS  lr_trim_latch
xtrim_fail             FSM_CAL_FAIL TRIM_EN      TRIM_EN_N    RST_N        CAL_FAIL     VDD     VSS  lr_trim_latch

* -----------------------------------------------------------------------------
*  Isolation, on VDD
* -----------------------------------------------------------------------------
* The access controls are held low whenever the rail is not good.
xisolate_cal           FSM_CAL      RAIL_OK      CAL                                    VDD     VSS  lr_and2
xisolate_cal_ce        FSM_CAL_CE   RAIL_OK      CAL_CE                                 VDD     VSS  lr_and2
xisolate_cal_we        FSM_CAL_WE   RAIL_OK      CAL_WE                                 VDD     VSS  lr_and2

.ends lr_cal_domain
