* =============================================================================
*  lucidread.sp                  256-bit SRAM macro top level
* =============================================================================

.include lr_control.sp
.include lr_row_decoder.sp
.include lr_timing_core.sp
.include lr_array.sp
.include lr_cal_domain.sp
.include ../build/rtl/lr_cal_fsm.spice

.subckt lucidread CLK RST_N CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3
+ READY CAL_FAIL RM0 RM1 RM2 RM3 VDD VSS

* -----------------------------------------------------------------------------
*  Calibration
* -----------------------------------------------------------------------------
* The FSM sits on its own rail, which is switched off once READY is held.
xcalibration  CLK RST_N CANARY_Q CAL CAL_CE CAL_WE RM0 RM1 RM2 RM3 READY CAL_FAIL
+             VDD VSS  lr_cal_domain

* -----------------------------------------------------------------------------
*  Control
* -----------------------------------------------------------------------------
xcontrol      CLK RST_N CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 CAL CAL_CE CAL_WE READY SAE RWL
+             RA2 RA3 RA4 RA5 SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N
+             DQ0 DQ1 DQ2 DQ3 WLEN PCH_N WDEN WDEN_C RD FOOT_EN VDD VSS  lr_control

* -----------------------------------------------------------------------------
*  Row decoder and timer
* -----------------------------------------------------------------------------
* On a read the replica's trip closes the selected row at its row select.
xdecoder      RA2 RA3 RA4 RA5 WLEN TRIP RD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+             WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VSS  lr_row_decoder
xtiming       RWL RM0 RM1 RM2 RM3 PCH_N SAE TRIP VDD VSS  lr_timing_core

* -----------------------------------------------------------------------------
*  Array
* -----------------------------------------------------------------------------
xarray        WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+             PCH_N SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N
+             DQ0 DQ1 DQ2 DQ3 WDEN WDEN_C SAE RD Q0 Q1 Q2 Q3 CANARY_Q FOOT_EN VDD VSS  lr_array

.ends lucidread
