* =============================================================================
*  top.sp                        two-block macro for the power split
* =============================================================================

.include blocks.sp

.subckt lucidread CLK Q VDD VSS
xgate   CLK_N CLK  VDD VSS  sg13g2_inv_1
xctl    CLK_N WL
+       VDD VSS  lr_control
xarr    WL Q VDD VSS  lr_array
.ends lucidread
