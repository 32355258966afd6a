* =============================================================================
*  lr_control.sp                 input capture and self-timed access cycle
* =============================================================================

.subckt lr_control CLK RST_N CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3
+ CAL CAL_CE CAL_WE READY SAE RWL
+ RA2 RA3 RA4 RA5 SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N
+ DQ0 DQ1 DQ2 DQ3 WLEN PCH_N WDEN WDEN_C RD FOOT_EN VDD VSS

* -----------------------------------------------------------------------------
*  Access request
* -----------------------------------------------------------------------------
* While CAL is high the FSM owns CE and WE and the address is forced to 0.
* The pin CE also waits for READY, because after a reset the isolation holds
* CAL low while the FSM's rail wakes, and a pin access there would run at
* RM = 0. READY acts on the mux select, where it adds no delay to CE, and
* CAL_CE is low whenever CAL is.
xcal_inverter          CAL          CAL_N                                  VDD     VSS  lr_inv
xpin_block             CAL_N        READY        PIN_OFF                   VDD     VSS  lr_nand2
xenable_mux            CE           CAL_CE       PIN_OFF      CE_EFF       VDD     VSS  lr_mux2
xwrite_mux             WE           CAL_WE       CAL          WE_EFF       VDD     VSS  lr_mux2
xwrite_request         CE_EFF       WE_EFF       WR_REQ                    VDD     VSS  lr_and2
xcalwrite_request      CAL_WE       CAL          CALW                      VDD     VSS  lr_and2
xaddress_gate0         A0           CAL_N        AE0                       VDD     VSS  lr_and2
xaddress_gate1         A1           CAL_N        AE1                       VDD     VSS  lr_and2
xaddress_gate2         A2           CAL_N        AE2                       VDD     VSS  lr_and2
xaddress_gate3         A3           CAL_N        AE3                       VDD     VSS  lr_and2
xaddress_gate4         A4           CAL_N        AE4                       VDD     VSS  lr_and2
xaddress_gate5         A5           CAL_N        AE5                       VDD     VSS  lr_and2

* -----------------------------------------------------------------------------
*  Clock gates
* -----------------------------------------------------------------------------
xcapture_gate          CLK          CE_EFF       GCLK_CE                   VDD     VSS  lr_icg
xdata_gate             CLK          WR_REQ       GCLK_WE                   VDD     VSS  lr_icg

* -----------------------------------------------------------------------------
*  Input flops
* -----------------------------------------------------------------------------
* ACT opens the cycle and is cleared by DONE, so it is a pulse inside the
* clock period rather than a registered level.
xactive_flop           GCLK_CE      CE_EFF       ACT_RST_N    ACT          VDD     VSS  lr_dff_r
xwrite_flop            GCLK_CE      WE_EFF       RST_N        WE_Q         VDD     VSS  lr_dff_r
xcalwrite_flop         GCLK_CE      CALW         RST_N        CALW_Q       VDD     VSS  lr_dff_r
xaddress_flop0         GCLK_CE      AE0          RST_N        AQ0          VDD     VSS  lr_dff_r
xaddress_flop1         GCLK_CE      AE1          RST_N        AQ1          VDD     VSS  lr_dff_r
xaddress_flop2         GCLK_CE      AE2          RST_N        RA2          VDD     VSS  lr_dff_r
xaddress_flop3         GCLK_CE      AE3          RST_N        RA3          VDD     VSS  lr_dff_r
xaddress_flop4         GCLK_CE      AE4          RST_N        RA4          VDD     VSS  lr_dff_r
xaddress_flop5         GCLK_CE      AE5          RST_N        RA5          VDD     VSS  lr_dff_r
xdata_flop0            GCLK_WE      D0           RST_N        DQ0          VDD     VSS  lr_dff_r
xdata_flop1            GCLK_WE      D1           RST_N        DQ1          VDD     VSS  lr_dff_r
xdata_flop2            GCLK_WE      D2           RST_N        DQ2          VDD     VSS  lr_dff_r
xdata_flop3            GCLK_WE      D3           RST_N        DQ3          VDD     VSS  lr_dff_r

* The array footer follows CE on the free clock, so it stays on across
* consecutive accesses and turns off at the first edge that samples CE low.
xfooter_flop           CLK          CE_EFF       RST_N        FOOT_EN      VDD     VSS  lr_dff_r

* -----------------------------------------------------------------------------
*  Column select
* -----------------------------------------------------------------------------
xaddress_inverter0     AQ0          AQ0_N                                  VDD     VSS  lr_inv_addr
xaddress_inverter1     AQ1          AQ1_N                                  VDD     VSS  lr_inv_addr

* Each driver decodes its column and turns its select on only after the
* other three are below their NOR threshold, so the selects break before
* they make.
xselect_driver0        AQ0_N  AQ1_N  SEL1   SEL2   SEL3   SEL0   SEL0_N  VDD  VSS  lr_buf_sel
xselect_driver1        AQ0    AQ1_N  SEL0   SEL2   SEL3   SEL1   SEL1_N  VDD  VSS  lr_buf_sel
xselect_driver2        AQ0_N  AQ1    SEL0   SEL1   SEL3   SEL2   SEL2_N  VDD  VSS  lr_buf_sel
xselect_driver3        AQ0    AQ1    SEL0   SEL1   SEL2   SEL3   SEL3_N  VDD  VSS  lr_buf_sel

* -----------------------------------------------------------------------------
*  Wordline enable and precharge
* -----------------------------------------------------------------------------
* WLEN rises one delay cell after ACT and falls with it. The address flops
* share ACT's clock, so the delay and the decoder's WLEN buffer cover the
* complement stage. Precharge stays off until WLEN has fallen and the
* replica row, which closes with the selected row, is down.
xwordline_delay        ACT          ACT_D                                  VDD     VSS  lr_delay
xwordline_enable       ACT          ACT_D        WLEN                      VDD     VSS  lr_buf_wlen
xprecharge_driver      ACT          WLEN         RWL          PCH_N        VDD     VSS  lr_buf_pch

* -----------------------------------------------------------------------------
*  Self-timed end of cycle
* -----------------------------------------------------------------------------
* A read ends as soon as SAE fires. A write keeps its wordline four delay
* cells longer, because the replica tracks a read and a short code leaves
* too little time to flip a cell at the slow corners. The delay chain sees
* SAE on writes only, so a read does not pay for it.
xsae_write_gate        SAE          WE_Q         SAE_W                     VDD     VSS  lr_and2
xsae_delay0            SAE_W        SAE_D0                                 VDD     VSS  lr_delay_write
xsae_delay1            SAE_D0       SAE_D1                                 VDD     VSS  lr_delay_write
xsae_delay2            SAE_D1       SAE_D2                                 VDD     VSS  lr_delay_write
xsae_delay3            SAE_D2       SAE_D                                  VDD     VSS  lr_delay_write
xdone_mux              SAE_D        SAE          RD           DONE         VDD     VSS  lr_mux2
xactive_reset          DONE         RST_N        ACT_RST_N                 VDD     VSS  lr_nor2b

* -----------------------------------------------------------------------------
*  Write enables and read flag
* -----------------------------------------------------------------------------
* WDEN follows WLEN, not ACT, so it rises after the previous column's
* select has broken. The canary write of calibration leaves the array's
* word 0 untouched.
xwrite_enable          WLEN         WE_Q         WDEN_I                    VDD     VSS  lr_and2
xcalwrite_inverter     CALW_Q       CALW_N                                 VDD     VSS  lr_inv
xarray_write_enable    WDEN_I       CALW_N       WDEN                      VDD     VSS  lr_buf_wlen
xcanary_write_enable   WDEN_I       CALW_Q       WDEN_C                    VDD     VSS  lr_and2
xread_flag             WE_Q         RD                                     VDD     VSS  lr_inv_rd

.ends lr_control
