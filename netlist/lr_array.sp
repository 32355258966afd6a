* =============================================================================
*  lr_array.sp                   bit columns, column groups, canary column
* =============================================================================

* -----------------------------------------------------------------------------
*  One bit column
* -----------------------------------------------------------------------------
.subckt lr_column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 PCH_N VDD VSS VSSA
xpre   BL BLB PCH_N VDD        lr_precharge
xb0    BL BLB WL0  VDD VSS VSSA  lr_bitcell
xb1    BL BLB WL1  VDD VSS VSSA  lr_bitcell
xb2    BL BLB WL2  VDD VSS VSSA  lr_bitcell
xb3    BL BLB WL3  VDD VSS VSSA  lr_bitcell
xb4    BL BLB WL4  VDD VSS VSSA  lr_bitcell
xb5    BL BLB WL5  VDD VSS VSSA  lr_bitcell
xb6    BL BLB WL6  VDD VSS VSSA  lr_bitcell
xb7    BL BLB WL7  VDD VSS VSSA  lr_bitcell
xb8    BL BLB WL8  VDD VSS VSSA  lr_bitcell
xb9    BL BLB WL9  VDD VSS VSSA  lr_bitcell
xb10   BL BLB WL10 VDD VSS VSSA  lr_bitcell
xb11   BL BLB WL11 VDD VSS VSSA  lr_bitcell
xb12   BL BLB WL12 VDD VSS VSSA  lr_bitcell
xb13   BL BLB WL13 VDD VSS VSSA  lr_bitcell
xb14   BL BLB WL14 VDD VSS VSSA  lr_bitcell
xb15   BL BLB WL15 VDD VSS VSSA  lr_bitcell
* bitline wire, 16 rows of 2.4 um on Metal2 at 0.2 fF/um
xcbl   BL  VSS  cparasitic c=7.7f
xcblb  BLB VSS  cparasitic c=7.7f
.ends lr_column

* -----------------------------------------------------------------------------
*  Four columns behind one 4:1 mux, for one data bit
* -----------------------------------------------------------------------------
.subckt lr_column_group WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 PCH_N SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N
+ D WDEN SAE RD Q VDD VSS VSSA
xc0    BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+      WL14 WL15 PCH_N VDD VSS VSSA  lr_column
xc1    BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+      WL14 WL15 PCH_N VDD VSS VSSA  lr_column
xc2    BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+      WL14 WL15 PCH_N VDD VSS VSSA  lr_column
xc3    BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+      WL14 WL15 PCH_N VDD VSS VSSA  lr_column
xmux   BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 SEL0 SEL1 SEL2 SEL3
+      SEL0_N SEL1_N SEL2_N SEL3_N DL DLB VDD VSS  lr_colmux
xwd    DL DLB D WDEN PCH_N VDD VSS   lr_write_driver
xsa    DL DLB SAE SO SOB VDD VSS     lr_sense_amp
xlat   SO SOB RD Q VDD VSS           lr_dout_latch
* data line wire, 4 columns of 1.8 um and 10 um to the amplifier on Metal3 at 0.2 fF/um
xcdl   DL  VSS  cparasitic c=3.5f
xcdlb  DLB VSS  cparasitic c=3.5f
.ends lr_column_group

* -----------------------------------------------------------------------------
*  Canary column
* -----------------------------------------------------------------------------
* Loaded as an array column: same bitline, a mux with one leg always on,
* a data line with its own write driver, amplifier and latch. Its driver
* only ever writes 0, and only when the FSM asks for it.
.subckt lr_canary_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 PCH_N WDEN_C SAE RD CANARY_Q VDD VSS VSSA
xpre   BL BLB PCH_N VDD        lr_precharge
xk0    BL BLB WL0  VDD VSS VSSA  lr_canary_cell
xk1    BL BLB WL1  VDD VSS VSSA  lr_canary_cell
xk2    BL BLB WL2  VDD VSS VSSA  lr_canary_cell
xk3    BL BLB WL3  VDD VSS VSSA  lr_canary_cell
xk4    BL BLB WL4  VDD VSS VSSA  lr_canary_cell
xk5    BL BLB WL5  VDD VSS VSSA  lr_canary_cell
xk6    BL BLB WL6  VDD VSS VSSA  lr_canary_cell
xk7    BL BLB WL7  VDD VSS VSSA  lr_canary_cell
xk8    BL BLB WL8  VDD VSS VSSA  lr_canary_cell
xk9    BL BLB WL9  VDD VSS VSSA  lr_canary_cell
xk10   BL BLB WL10 VDD VSS VSSA  lr_canary_cell
xk11   BL BLB WL11 VDD VSS VSSA  lr_canary_cell
xk12   BL BLB WL12 VDD VSS VSSA  lr_canary_cell
xk13   BL BLB WL13 VDD VSS VSSA  lr_canary_cell
xk14   BL BLB WL14 VDD VSS VSSA  lr_canary_cell
xk15   BL BLB WL15 VDD VSS VSSA  lr_canary_cell
xcbl   BL  VSS  cparasitic c=7.7f
xcblb  BLB VSS  cparasitic c=7.7f
* idle legs see precharged bitlines, as an unselected array column does
xmux   BL BLB VDD VDD VDD VDD VDD VDD VDD VSS VSS VSS
+      VSS VDD VDD VDD DL DLB VDD VSS  lr_colmux
xwd    DL DLB VSS WDEN_C PCH_N VDD VSS  lr_write_driver
xsa    DL DLB SAE SO SOB VDD VSS        lr_sense_amp_canary
xlat   SO SOB RD CANARY_Q VDD VSS       lr_dout_latch
xcdl   DL  VSS  cparasitic c=3.5f
xcdlb  DLB VSS  cparasitic c=3.5f
.ends lr_canary_column

* -----------------------------------------------------------------------------
*  Array
* -----------------------------------------------------------------------------
.subckt lr_array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 PCH_N SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N
+ D0 D1 D2 D3 WDEN WDEN_C SAE RD Q0 Q1 Q2 Q3 CANARY_Q FOOT_EN VDD VSS
xg0    WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+      PCH_N SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N
+      D0 WDEN SAE RD Q0 VDD VSS VSSA  lr_column_group
xg1    WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+      PCH_N SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N
+      D1 WDEN SAE RD Q1 VDD VSS VSSA  lr_column_group
xg2    WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+      PCH_N SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N
+      D2 WDEN SAE RD Q2 VDD VSS VSSA  lr_column_group
xg3    WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+      PCH_N SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N
+      D3 WDEN SAE RD Q3 VDD VSS VSSA  lr_column_group
xk     WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+      PCH_N WDEN_C SAE RD CANARY_Q VDD VSS VSSA  lr_canary_column
* Source of the array and canary cells, off in idle and clamped up
xfooter  FOOT_EN VSSA VDD VSS  lr_array_footer
* VSSA grid, 17 columns of 38 um on Metal1 at 0.2 fF/um
xcvssa   VSSA VSS  cparasitic c=130f

* SAE and PCH_N run across 17 columns of 1.8 um plus 20 um of feed on Metal3 at 0.2 fF/um
xcsae  SAE   VSS  cparasitic c=10f
xcpch  PCH_N VSS  cparasitic c=10f
.ends lr_array
