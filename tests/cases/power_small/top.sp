* =============================================================================
*  top.sp                        two-block macro for the power split
* =============================================================================

.include blocks.sp

.subckt lucidread CLK Q VDD VSS
xgate   CLK_N CLK  VDD VSS  sg13g2_inv_1
xcontrol    CLK_N WL
+       VDD VSS  lr_control
xarray    WL Q VDD VSS  lr_array
.ends lucidread
