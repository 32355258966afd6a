* =============================================================================
*  lr_control.sp                 input flops and self-timed access cycle
* =============================================================================

.subckt lr_control CLK RST_N CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3
+ CAL CAL_CE CAL_WE SAE
+ RA2 RA3 RA4 RA5 SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N
+ DQ0 DQ1 DQ2 DQ3 WLEN PCH_N WDEN WDEN_C RD VDD VSS

* -----------------------------------------------------------------------------
*  Access request
* -----------------------------------------------------------------------------
* While CAL is high the FSM owns CE and WE and the address is forced to 0.
xcaln   CAL_N  CAL              VDD VSS  sg13g2_inv_1
xmce    CE_EFF CE CAL_CE CAL    VDD VSS  sg13g2_mux2_1
xmwe    WE_EFF WE CAL_WE CAL    VDD VSS  sg13g2_mux2_1
xwreq   WR_REQ CE_EFF WE_EFF    VDD VSS  sg13g2_and2_1
xcalw   CALW   CAL_WE CAL       VDD VSS  sg13g2_and2_1
xae0    AE0    A0 CAL_N         VDD VSS  sg13g2_and2_1
xae1    AE1    A1 CAL_N         VDD VSS  sg13g2_and2_1
xae2    AE2    A2 CAL_N         VDD VSS  sg13g2_and2_1
xae3    AE3    A3 CAL_N         VDD VSS  sg13g2_and2_1
xae4    AE4    A4 CAL_N         VDD VSS  sg13g2_and2_1
xae5    AE5    A5 CAL_N         VDD VSS  sg13g2_and2_1

* -----------------------------------------------------------------------------
*  Clock gates
* -----------------------------------------------------------------------------
xgce    GCLK_CE CLK CE_EFF      VDD VSS  sg13g2_lgcp_1
xgwe    GCLK_WE CLK WR_REQ      VDD VSS  sg13g2_lgcp_1

* -----------------------------------------------------------------------------
*  Input flops
* -----------------------------------------------------------------------------
* ACT opens the cycle and is cleared by DONE, so it is a pulse inside the
* clock period rather than a registered level.
xfact   ACT    GCLK_CE CE_EFF ACT_RST_N  VDD VSS  sg13g2_dfrbpq_1
xfwe    WE_Q   GCLK_CE WE_EFF RST_N      VDD VSS  sg13g2_dfrbpq_1
xfcw    CALW_Q GCLK_CE CALW   RST_N      VDD VSS  sg13g2_dfrbpq_1
xfa0    AQ0    GCLK_CE AE0    RST_N      VDD VSS  sg13g2_dfrbpq_1
xfa1    AQ1    GCLK_CE AE1    RST_N      VDD VSS  sg13g2_dfrbpq_1
xfa2    RA2    GCLK_CE AE2    RST_N      VDD VSS  sg13g2_dfrbpq_1
xfa3    RA3    GCLK_CE AE3    RST_N      VDD VSS  sg13g2_dfrbpq_1
xfa4    RA4    GCLK_CE AE4    RST_N      VDD VSS  sg13g2_dfrbpq_1
xfa5    RA5    GCLK_CE AE5    RST_N      VDD VSS  sg13g2_dfrbpq_1
xfd0    DQ0    GCLK_WE D0     RST_N      VDD VSS  sg13g2_dfrbpq_1
xfd1    DQ1    GCLK_WE D1     RST_N      VDD VSS  sg13g2_dfrbpq_1
xfd2    DQ2    GCLK_WE D2     RST_N      VDD VSS  sg13g2_dfrbpq_1
xfd3    DQ3    GCLK_WE D3     RST_N      VDD VSS  sg13g2_dfrbpq_1

* -----------------------------------------------------------------------------
*  Column select
* -----------------------------------------------------------------------------
xaq0n   AQ0_N  AQ0              VDD VSS  sg13g2_inv_1
xaq1n   AQ1_N  AQ1              VDD VSS  sg13g2_inv_1
xs0     S0     AQ0 AQ1          VDD VSS  sg13g2_nor2_1
xs1     S1     AQ0_N AQ1        VDD VSS  sg13g2_nor2_1
xs2     S2     AQ0 AQ1_N        VDD VSS  sg13g2_nor2_1
xs3     S3     AQ0_N AQ1_N      VDD VSS  sg13g2_nor2_1
xsel0   SEL0   S0               VDD VSS  sg13g2_buf_2
xsel1   SEL1   S1               VDD VSS  sg13g2_buf_2
xsel2   SEL2   S2               VDD VSS  sg13g2_buf_2
xsel3   SEL3   S3               VDD VSS  sg13g2_buf_2
xseln0  SEL0_N S0               VDD VSS  sg13g2_inv_2
xseln1  SEL1_N S1               VDD VSS  sg13g2_inv_2
xseln2  SEL2_N S2               VDD VSS  sg13g2_inv_2
xseln3  SEL3_N S3               VDD VSS  sg13g2_inv_2

* -----------------------------------------------------------------------------
*  Wordline enable and precharge
* -----------------------------------------------------------------------------
* WLEN rises one delay cell after ACT, so the predecoded row settles first,
* but falls with ACT, so the bitlines stop swinging soon after SAE.
* Precharge stays off until WLEN has fallen again.
xwld    ACT_D  ACT              VDD VSS  sg13g2_dlygate4sd1_1
xwlg    WLEN_I ACT ACT_D        VDD VSS  sg13g2_and2_1
xwlen   WLEN   WLEN_I           VDD VSS  sg13g2_buf_4
xpchor  PCH_I  ACT WLEN         VDD VSS  sg13g2_or2_1
xpch    PCH_N  PCH_I            VDD VSS  sg13g2_buf_8

* -----------------------------------------------------------------------------
*  Self-timed end of cycle
* -----------------------------------------------------------------------------
* A read ends as soon as SAE fires. A write keeps its wordline for a delay
* cell longer, because the replica tracks a read and a short code leaves
* too little time to flip a cell at the slow corners.
xsaed   SAE_D  SAE              VDD VSS  sg13g2_dlygate4sd3_1
xdone   DONE   SAE_D SAE RD     VDD VSS  sg13g2_mux2_1
xactrst ACT_RST_N DONE RST_N    VDD VSS  sg13g2_nor2b_1

* -----------------------------------------------------------------------------
*  Write enables and read flag
* -----------------------------------------------------------------------------
* The canary write of calibration leaves the array's word 0 untouched.
xwden   WDEN_I ACT WE_Q         VDD VSS  sg13g2_and2_1
xcalwn  CALW_N CALW_Q           VDD VSS  sg13g2_inv_1
xwdend  WDEN_A WDEN_I CALW_N    VDD VSS  sg13g2_and2_1
xwdenb  WDEN   WDEN_A           VDD VSS  sg13g2_buf_2
xwdenc  WDEN_C WDEN_I CALW_Q    VDD VSS  sg13g2_and2_1
xrd     RD     WE_Q             VDD VSS  sg13g2_inv_1

.ends lr_control
