* =============================================================================
*  lr_row_decoder.sp             row decoder and wordline drivers
* =============================================================================

* WL index is A[5:2]. Predecoder P0 takes A[3:2] and is gated by WLEN into the
* four row selects RS_N. P1 takes A[5:4] and supplies the drivers of its four
* rows. WLEN is buffered through two stages, so its delay covers the
* complement stage of the address path and the row decoded last cycle does not
* glitch when WLEN and a new address arrive together.

.subckt lr_row_decoder A2 A3 A4 A5 WLEN SAE RD
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL VDD VSS

* -----------------------------------------------------------------------------
*  Address complements
* -----------------------------------------------------------------------------
XC2    A2   A2   A2_N  VDD VSS  lr_nand2
XC3    A3   A3   A3_N  VDD VSS  lr_nand2
XC4    A4   A4   A4_N  VDD VSS  lr_nand2
XC5    A5   A5   A5_N  VDD VSS  lr_nand2

* -----------------------------------------------------------------------------
*  Predecoders
* -----------------------------------------------------------------------------

* A[3:2]
XP0G0  A2_N  A3_N  P0_N0 VDD VSS  lr_nand2
XP0G1  A2    A3_N  P0_N1 VDD VSS  lr_nand2
XP0G2  A2_N  A3    P0_N2 VDD VSS  lr_nand2
XP0G3  A2    A3    P0_N3 VDD VSS  lr_nand2
XP0D0  P0_N0 P0_0  VDD VSS  lr_inv_wl
XP0D1  P0_N1 P0_1  VDD VSS  lr_inv_wl
XP0D2  P0_N2 P0_2  VDD VSS  lr_inv_wl
XP0D3  P0_N3 P0_3  VDD VSS  lr_inv_wl

* A[5:4]
XP1G0  A4_N  A5_N  P1_N0 VDD VSS  lr_nand2
XP1G1  A4    A5_N  P1_N1 VDD VSS  lr_nand2
XP1G2  A4_N  A5    P1_N2 VDD VSS  lr_nand2
XP1G3  A4    A5    P1_N3 VDD VSS  lr_nand2
* Each P1 line is the supply of four wordline drivers and carries the charge
* of the wordline it opens, so it gets two drivers in parallel.
XP1D0a P1_N0 P1_0  VDD VSS  lr_inv_wl
XP1D0b P1_N0 P1_0  VDD VSS  lr_inv_wl
XP1D1a P1_N1 P1_1  VDD VSS  lr_inv_wl
XP1D1b P1_N1 P1_1  VDD VSS  lr_inv_wl
XP1D2a P1_N2 P1_2  VDD VSS  lr_inv_wl
XP1D2b P1_N2 P1_2  VDD VSS  lr_inv_wl
XP1D3a P1_N3 P1_3  VDD VSS  lr_inv_wl
XP1D3b P1_N3 P1_3  VDD VSS  lr_inv_wl

* Wire loads are the kit's parasitic capacitor, so they follow the cap corner.

* Vertical lines past 17 rows: 45 um of Metal2 at 0.1 fF/um
XCP0_0 P0_0 VSS  cparasitic c=4.5f
XCP0_1 P0_1 VSS  cparasitic c=4.5f
XCP0_2 P0_2 VSS  cparasitic c=4.5f
XCP0_3 P0_3 VSS  cparasitic c=4.5f
XCP1_0 P1_0 VSS  cparasitic c=4.5f
XCP1_1 P1_1 VSS  cparasitic c=4.5f
XCP1_2 P1_2 VSS  cparasitic c=4.5f
XCP1_3 P1_3 VSS  cparasitic c=4.5f

* -----------------------------------------------------------------------------
*  WLEN buffer
* -----------------------------------------------------------------------------
XEN0   WLEN   WLEN   WLEN_N VDD VSS  lr_nand2
XEN1   WLEN_N WLEN_B VDD VSS  lr_inv_wl

* 45 um of Metal2 at 0.1 fF/um
XCEN   WLEN_B VSS  cparasitic c=4.5f

* -----------------------------------------------------------------------------
*  Row selects
* -----------------------------------------------------------------------------
* Each select drives four drivers and a vertical line, so it is two gates in
* parallel. WLEN_B sits at the top of the stack, since it arrives last.
XS0a   WLEN_B P0_0 RS_N0 VDD VSS  lr_nand2
XS0b   WLEN_B P0_0 RS_N0 VDD VSS  lr_nand2
XS1a   WLEN_B P0_1 RS_N1 VDD VSS  lr_nand2
XS1b   WLEN_B P0_1 RS_N1 VDD VSS  lr_nand2
XS2a   WLEN_B P0_2 RS_N2 VDD VSS  lr_nand2
XS2b   WLEN_B P0_2 RS_N2 VDD VSS  lr_nand2
XS3a   WLEN_B P0_3 RS_N3 VDD VSS  lr_nand2
XS3b   WLEN_B P0_3 RS_N3 VDD VSS  lr_nand2

* 45 um of Metal2 at 0.1 fF/um
XCS0   RS_N0 VSS  cparasitic c=4.5f
XCS1   RS_N1 VSS  cparasitic c=4.5f
XCS2   RS_N2 VSS  cparasitic c=4.5f
XCS3   RS_N3 VSS  cparasitic c=4.5f

* -----------------------------------------------------------------------------
*  Wordline drivers
* -----------------------------------------------------------------------------
* Each P1 line feeds the drivers of its four rows through a header. SAE opens
* the header and pulls the wordline down at its driver on a read. A write
* (RD low) keeps both.
XH0   SAE RD P1_0 VG_0 VDD  lr_wl_header
XH1   SAE RD P1_1 VG_1 VDD  lr_wl_header
XH2   SAE RD P1_2 VG_2 VDD  lr_wl_header
XH3   SAE RD P1_3 VG_3 VDD  lr_wl_header

* Header to four drivers: 10 um of Metal1 at 0.1 fF/um
XCG0  VG_0 VSS  cparasitic c=1f
XCG1  VG_1 VSS  cparasitic c=1f
XCG2  VG_2 VSS  cparasitic c=1f
XCG3  VG_3 VSS  cparasitic c=1f

XD0    RS_N0 SAE RD WL0  VG_0 VDD VSS  lr_wl_driver
XD1    RS_N1 SAE RD WL1  VG_0 VDD VSS  lr_wl_driver
XD2    RS_N2 SAE RD WL2  VG_0 VDD VSS  lr_wl_driver
XD3    RS_N3 SAE RD WL3  VG_0 VDD VSS  lr_wl_driver
XD4    RS_N0 SAE RD WL4  VG_1 VDD VSS  lr_wl_driver
XD5    RS_N1 SAE RD WL5  VG_1 VDD VSS  lr_wl_driver
XD6    RS_N2 SAE RD WL6  VG_1 VDD VSS  lr_wl_driver
XD7    RS_N3 SAE RD WL7  VG_1 VDD VSS  lr_wl_driver
XD8    RS_N0 SAE RD WL8  VG_2 VDD VSS  lr_wl_driver
XD9    RS_N1 SAE RD WL9  VG_2 VDD VSS  lr_wl_driver
XD10   RS_N2 SAE RD WL10 VG_2 VDD VSS  lr_wl_driver
XD11   RS_N3 SAE RD WL11 VG_2 VDD VSS  lr_wl_driver
XD12   RS_N0 SAE RD WL12 VG_3 VDD VSS  lr_wl_driver
XD13   RS_N1 SAE RD WL13 VG_3 VDD VSS  lr_wl_driver
XD14   RS_N2 SAE RD WL14 VG_3 VDD VSS  lr_wl_driver
XD15   RS_N3 SAE RD WL15 VG_3 VDD VSS  lr_wl_driver

* Wordline across 16 cells and the canary cell: 30 um of Metal1 at 0.1 fF/um
XCW0   WL0  VSS  cparasitic c=3f
XCW1   WL1  VSS  cparasitic c=3f
XCW2   WL2  VSS  cparasitic c=3f
XCW3   WL3  VSS  cparasitic c=3f
XCW4   WL4  VSS  cparasitic c=3f
XCW5   WL5  VSS  cparasitic c=3f
XCW6   WL6  VSS  cparasitic c=3f
XCW7   WL7  VSS  cparasitic c=3f
XCW8   WL8  VSS  cparasitic c=3f
XCW9   WL9  VSS  cparasitic c=3f
XCW10  WL10 VSS  cparasitic c=3f
XCW11  WL11 VSS  cparasitic c=3f
XCW12  WL12 VSS  cparasitic c=3f
XCW13  WL13 VSS  cparasitic c=3f
XCW14  WL14 VSS  cparasitic c=3f
XCW15  WL15 VSS  cparasitic c=3f

* -----------------------------------------------------------------------------
*  Dummy row for the replica timer
* -----------------------------------------------------------------------------
* The same gates as a row, with the address inputs held on, so RWL follows
* WLEN_B as a WL does. Its reset inputs are tied off: RWL stays high until WLEN
* falls, so RBL runs on to ground after the trip and SAE holds a full level
* until PCH_N precharges RBL.
XPDDa  VSS   PD_1  VDD VSS  lr_inv_wl
XPDDb  VSS   PD_1  VDD VSS  lr_inv_wl
XCPD   PD_1  VSS   cparasitic c=4.5f
XHD    VSS VDD PD_1 VG_D VDD  lr_wl_header
XCGD   VG_D  VSS   cparasitic c=1f
XSDa   WLEN_B VDD RS_ND VDD VSS  lr_nand2
XSDb   WLEN_B VDD RS_ND VDD VSS  lr_nand2
XCSD   RS_ND VSS   cparasitic c=4.5f
XDD    RS_ND VSS VDD RWL VG_D VDD VSS  lr_wl_driver

* Gate load of the three other drivers on a row select
XDL0   RS_ND VSS VDD VSS VSS VDD VSS  lr_wl_driver
XDL1   RS_ND VSS VDD VSS VSS VDD VSS  lr_wl_driver
XDL2   RS_ND VSS VDD VSS VSS VDD VSS  lr_wl_driver

* Replica wordline of the same length: 30 um of Metal1 at 0.1 fF/um
XCRWL  RWL VSS  cparasitic c=3f

.ends lr_row_decoder
