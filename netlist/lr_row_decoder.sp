* =============================================================================
*  lr_row_decoder.sp             row decoder and wordline drivers
* =============================================================================

* WL index is A[5:2]; predecoder P0 takes A[3:2], P1 takes A[5:4].
* WLEN is buffered through two stages before the row gates. The buffer drives
* 17 NAND3 inputs, and its delay covers the complement stage of the address
* path, so the row decoded last cycle does not glitch when WLEN and a new
* address arrive together.

.subckt lr_row_decoder A2 A3 A4 A5 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL VDD VSS

* -----------------------------------------------------------------------------
*  Address complements
* -----------------------------------------------------------------------------
XC2 A2 A2 A2_N VDD VSS lr_nand2
XC3 A3 A3 A3_N VDD VSS lr_nand2
XC4 A4 A4 A4_N VDD VSS lr_nand2
XC5 A5 A5 A5_N VDD VSS lr_nand2

* -----------------------------------------------------------------------------
*  Predecoders
* -----------------------------------------------------------------------------

* A[3:2]
XP0G0 A2_N A3_N P0_N0 VDD VSS lr_nand2
XP0G1 A2   A3_N P0_N1 VDD VSS lr_nand2
XP0G2 A2_N A3   P0_N2 VDD VSS lr_nand2
XP0G3 A2   A3   P0_N3 VDD VSS lr_nand2
XP0D0 P0_N0 P0_0 VDD VSS lr_inv_wl
XP0D1 P0_N1 P0_1 VDD VSS lr_inv_wl
XP0D2 P0_N2 P0_2 VDD VSS lr_inv_wl
XP0D3 P0_N3 P0_3 VDD VSS lr_inv_wl

* A[5:4]
XP1G0 A4_N A5_N P1_N0 VDD VSS lr_nand2
XP1G1 A4   A5_N P1_N1 VDD VSS lr_nand2
XP1G2 A4_N A5   P1_N2 VDD VSS lr_nand2
XP1G3 A4   A5   P1_N3 VDD VSS lr_nand2
XP1D0 P1_N0 P1_0 VDD VSS lr_inv_wl
XP1D1 P1_N1 P1_1 VDD VSS lr_inv_wl
XP1D2 P1_N2 P1_2 VDD VSS lr_inv_wl
XP1D3 P1_N3 P1_3 VDD VSS lr_inv_wl

* Wire loads are the kit's parasitic capacitor, so they follow the cap corner.

* Vertical lines past 17 rows: 45 um of Metal2 at 0.1 fF/um
XCP0_0 P0_0 VSS cparasitic c=4.5f
XCP0_1 P0_1 VSS cparasitic c=4.5f
XCP0_2 P0_2 VSS cparasitic c=4.5f
XCP0_3 P0_3 VSS cparasitic c=4.5f
XCP1_0 P1_0 VSS cparasitic c=4.5f
XCP1_1 P1_1 VSS cparasitic c=4.5f
XCP1_2 P1_2 VSS cparasitic c=4.5f
XCP1_3 P1_3 VSS cparasitic c=4.5f

* -----------------------------------------------------------------------------
*  WLEN buffer
* -----------------------------------------------------------------------------
XEN0 WLEN WLEN WLEN_N VDD VSS lr_nand2
XEN1 WLEN_N WLEN_B VDD VSS lr_inv_wl

* 45 um of Metal2 at 0.1 fF/um
XCEN WLEN_B VSS cparasitic c=4.5f

* -----------------------------------------------------------------------------
*  Rows
* -----------------------------------------------------------------------------

* WLEN_B sits at the top of the stack, since it arrives last.
XR0   WLEN_B P0_0 P1_0 WL_N0  VDD VSS lr_nand3
XR1   WLEN_B P0_1 P1_0 WL_N1  VDD VSS lr_nand3
XR2   WLEN_B P0_2 P1_0 WL_N2  VDD VSS lr_nand3
XR3   WLEN_B P0_3 P1_0 WL_N3  VDD VSS lr_nand3
XR4   WLEN_B P0_0 P1_1 WL_N4  VDD VSS lr_nand3
XR5   WLEN_B P0_1 P1_1 WL_N5  VDD VSS lr_nand3
XR6   WLEN_B P0_2 P1_1 WL_N6  VDD VSS lr_nand3
XR7   WLEN_B P0_3 P1_1 WL_N7  VDD VSS lr_nand3
XR8   WLEN_B P0_0 P1_2 WL_N8  VDD VSS lr_nand3
XR9   WLEN_B P0_1 P1_2 WL_N9  VDD VSS lr_nand3
XR10  WLEN_B P0_2 P1_2 WL_N10 VDD VSS lr_nand3
XR11  WLEN_B P0_3 P1_2 WL_N11 VDD VSS lr_nand3
XR12  WLEN_B P0_0 P1_3 WL_N12 VDD VSS lr_nand3
XR13  WLEN_B P0_1 P1_3 WL_N13 VDD VSS lr_nand3
XR14  WLEN_B P0_2 P1_3 WL_N14 VDD VSS lr_nand3
XR15  WLEN_B P0_3 P1_3 WL_N15 VDD VSS lr_nand3

XD0   WL_N0  WL0  VDD VSS lr_inv_wl
XD1   WL_N1  WL1  VDD VSS lr_inv_wl
XD2   WL_N2  WL2  VDD VSS lr_inv_wl
XD3   WL_N3  WL3  VDD VSS lr_inv_wl
XD4   WL_N4  WL4  VDD VSS lr_inv_wl
XD5   WL_N5  WL5  VDD VSS lr_inv_wl
XD6   WL_N6  WL6  VDD VSS lr_inv_wl
XD7   WL_N7  WL7  VDD VSS lr_inv_wl
XD8   WL_N8  WL8  VDD VSS lr_inv_wl
XD9   WL_N9  WL9  VDD VSS lr_inv_wl
XD10  WL_N10 WL10 VDD VSS lr_inv_wl
XD11  WL_N11 WL11 VDD VSS lr_inv_wl
XD12  WL_N12 WL12 VDD VSS lr_inv_wl
XD13  WL_N13 WL13 VDD VSS lr_inv_wl
XD14  WL_N14 WL14 VDD VSS lr_inv_wl
XD15  WL_N15 WL15 VDD VSS lr_inv_wl

* Wordline across 16 cells and the canary cell: 30 um of Metal1 at 0.1 fF/um
XCW0   WL0  VSS cparasitic c=3f
XCW1   WL1  VSS cparasitic c=3f
XCW2   WL2  VSS cparasitic c=3f
XCW3   WL3  VSS cparasitic c=3f
XCW4   WL4  VSS cparasitic c=3f
XCW5   WL5  VSS cparasitic c=3f
XCW6   WL6  VSS cparasitic c=3f
XCW7   WL7  VSS cparasitic c=3f
XCW8   WL8  VSS cparasitic c=3f
XCW9   WL9  VSS cparasitic c=3f
XCW10  WL10 VSS cparasitic c=3f
XCW11  WL11 VSS cparasitic c=3f
XCW12  WL12 VSS cparasitic c=3f
XCW13  WL13 VSS cparasitic c=3f
XCW14  WL14 VSS cparasitic c=3f
XCW15  WL15 VSS cparasitic c=3f

* -----------------------------------------------------------------------------
*  Dummy row for the replica timer
* -----------------------------------------------------------------------------

* Address inputs held on, so RWL follows WLEN_B through the same two gates as a WL.
XRD   WLEN_B VDD VDD RWL_N VDD VSS lr_nand3
XDD   RWL_N RWL VDD VSS lr_inv_wl

* Replica wordline of the same length: 30 um of Metal1 at 0.1 fF/um
XCRWL  RWL VSS cparasitic c=3f

.ends lr_row_decoder
