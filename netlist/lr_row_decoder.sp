* =============================================================================
*  lr_row_decoder.sp             row decoder and wordline drivers
* =============================================================================

* WL index is A[5:2]. A[3:2] and WLEN select one of four row selects RS_N,
* A[5:4] select one of four group lines, and each group line supplies the
* drivers of its four rows.
*
* The group line drivers take their supply from the WLEN rail, which is low
* between accesses. Every group line and wordline driver then sits at 0 V
* with nothing across it, and the rail switch is the only wide device that
* holds off VDD in the idle state. Their n-wells stay on VDD.

.subckt lr_row_decoder A2 A3 A4 A5 WLEN TRIP RD
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL VDD VSS

* -----------------------------------------------------------------------------
*  Address complements
* -----------------------------------------------------------------------------
xcomplement2        A2           A2_N         VDD          VSS          lr_inv_addr
xcomplement3        A3           A3_N         VDD          VSS          lr_inv_addr
xcomplement4        A4           A4_N         VDD          VSS          lr_inv_addr
xcomplement5        A5           A5_N         VDD          VSS          lr_inv_addr

* -----------------------------------------------------------------------------
*  WLEN rail
* -----------------------------------------------------------------------------
* Two stages, so the rail rises after the complements have settled and the
* row decoded last cycle does not glitch when WLEN and a new address arrive
* together.
xwlen_rail          WLEN         WLEN_R       VDD          VSS          lr_wlen_rail

* 45 um of Metal2 at 0.1 fF/um
xwlen_rail_wire     WLEN_R       VSS  cparasitic c=4.5f

* -----------------------------------------------------------------------------
*  Read close
* -----------------------------------------------------------------------------
* On a read the trip latch pulls OPEN low, which closes the four row selects
* and the dummy select, so the wordline, RWL and RBL stop near the trip.
xclose              TRIP         RD           OPEN         VDD          VSS          lr_row_close

* TRIP from the core: 20 um of Metal2 at 0.1 fF/um
xtrip_wire          TRIP         VSS  cparasitic c=2f
* Past the four selects and the dummy select: 45 um of Metal2 at 0.1 fF/um
xopen_wire          OPEN         VSS  cparasitic c=4.5f

* -----------------------------------------------------------------------------
*  Row selects
* -----------------------------------------------------------------------------
* WLEN itself, not the rail, so each select closes before the rail collapses
* at the end of an access and no wordline lingers.
xselect0            WLEN         A3_N         A2_N         OPEN         RS_N0        VDD          VSS          lr_row_select
xselect1            WLEN         A3_N         A2           OPEN         RS_N1        VDD          VSS          lr_row_select
xselect2            WLEN         A3           A2_N         OPEN         RS_N2        VDD          VSS          lr_row_select
xselect3            WLEN         A3           A2           OPEN         RS_N3        VDD          VSS          lr_row_select

* 45 um of Metal2 at 0.1 fF/um
xselect_wire0       RS_N0        VSS  cparasitic c=4.5f
xselect_wire1       RS_N1        VSS  cparasitic c=4.5f
xselect_wire2       RS_N2        VSS  cparasitic c=4.5f
xselect_wire3       RS_N3        VSS  cparasitic c=4.5f

* -----------------------------------------------------------------------------
*  Group lines
* -----------------------------------------------------------------------------
xgroup_gate0        A4_N         A5_N         GROUP_N0     VDD          VSS          lr_nand2
xgroup_gate1        A4           A5_N         GROUP_N1     VDD          VSS          lr_nand2
xgroup_gate2        A4_N         A5           GROUP_N2     VDD          VSS          lr_nand2
xgroup_gate3        A4           A5           GROUP_N3     VDD          VSS          lr_nand2
xgroup_driver0      GROUP_N0     GROUP0       WLEN_R       VDD          VSS          lr_inv_wl
xgroup_driver1      GROUP_N1     GROUP1       WLEN_R       VDD          VSS          lr_inv_wl
xgroup_driver2      GROUP_N2     GROUP2       WLEN_R       VDD          VSS          lr_inv_wl
xgroup_driver3      GROUP_N3     GROUP3       WLEN_R       VDD          VSS          lr_inv_wl

* Vertical lines past 17 rows: 45 um of Metal2 at 0.1 fF/um
xgroup_wire0        GROUP0       VSS  cparasitic c=4.5f
xgroup_wire1        GROUP1       VSS  cparasitic c=4.5f
xgroup_wire2        GROUP2       VSS  cparasitic c=4.5f
xgroup_wire3        GROUP3       VSS  cparasitic c=4.5f

* -----------------------------------------------------------------------------
*  Wordline drivers
* -----------------------------------------------------------------------------
xdriver0            RS_N0        WL0          GROUP0       VDD          VSS          lr_wl_driver
xdriver1            RS_N1        WL1          GROUP0       VDD          VSS          lr_wl_driver
xdriver2            RS_N2        WL2          GROUP0       VDD          VSS          lr_wl_driver
xdriver3            RS_N3        WL3          GROUP0       VDD          VSS          lr_wl_driver
xdriver4            RS_N0        WL4          GROUP1       VDD          VSS          lr_wl_driver
xdriver5            RS_N1        WL5          GROUP1       VDD          VSS          lr_wl_driver
xdriver6            RS_N2        WL6          GROUP1       VDD          VSS          lr_wl_driver
xdriver7            RS_N3        WL7          GROUP1       VDD          VSS          lr_wl_driver
xdriver8            RS_N0        WL8          GROUP2       VDD          VSS          lr_wl_driver
xdriver9            RS_N1        WL9          GROUP2       VDD          VSS          lr_wl_driver
xdriver10           RS_N2        WL10         GROUP2       VDD          VSS          lr_wl_driver
xdriver11           RS_N3        WL11         GROUP2       VDD          VSS          lr_wl_driver
xdriver12           RS_N0        WL12         GROUP3       VDD          VSS          lr_wl_driver
xdriver13           RS_N1        WL13         GROUP3       VDD          VSS          lr_wl_driver
xdriver14           RS_N2        WL14         GROUP3       VDD          VSS          lr_wl_driver
xdriver15           RS_N3        WL15         GROUP3       VDD          VSS          lr_wl_driver

* Wordline across 16 cells and the canary cell: 30 um of Metal1 at 0.1 fF/um
xwordline_wire0     WL0          VSS  cparasitic c=3f
xwordline_wire1     WL1          VSS  cparasitic c=3f
xwordline_wire2     WL2          VSS  cparasitic c=3f
xwordline_wire3     WL3          VSS  cparasitic c=3f
xwordline_wire4     WL4          VSS  cparasitic c=3f
xwordline_wire5     WL5          VSS  cparasitic c=3f
xwordline_wire6     WL6          VSS  cparasitic c=3f
xwordline_wire7     WL7          VSS  cparasitic c=3f
xwordline_wire8     WL8          VSS  cparasitic c=3f
xwordline_wire9     WL9          VSS  cparasitic c=3f
xwordline_wire10    WL10         VSS  cparasitic c=3f
xwordline_wire11    WL11         VSS  cparasitic c=3f
xwordline_wire12    WL12         VSS  cparasitic c=3f
xwordline_wire13    WL13         VSS  cparasitic c=3f
xwordline_wire14    WL14         VSS  cparasitic c=3f
xwordline_wire15    WL15         VSS  cparasitic c=3f

* -----------------------------------------------------------------------------
*  Dummy row for the replica timer
* -----------------------------------------------------------------------------
* The same gates as a row with the address inputs on, so RWL follows a
* wordline at the start, at the read close and at the end of a write. Two
* inputs of the select take WLEN, so two devices of its stack are off in the
* idle state.
xdummy_driver_line  VSS          DUMMY_GROUP  WLEN_R       VDD          VSS          lr_inv_wl
xdummy_group_wire   DUMMY_GROUP  VSS  cparasitic c=4.5f
xdummy_select       WLEN         VDD          WLEN         OPEN         DUMMY_RS_N   VDD          VSS          lr_row_select
xdummy_select_wire  DUMMY_RS_N   VSS  cparasitic c=4.5f
xdummy_driver       DUMMY_RS_N   RWL          DUMMY_GROUP  VDD          VSS          lr_wl_driver

* Gate load of the three other drivers on a row select
xdummy_load0        DUMMY_RS_N   VSS          VSS          VDD          VSS          lr_wl_driver
xdummy_load1        DUMMY_RS_N   VSS          VSS          VDD          VSS          lr_wl_driver
xdummy_load2        DUMMY_RS_N   VSS          VSS          VDD          VSS          lr_wl_driver

* Replica wordline of the same length: 30 um of Metal1 at 0.1 fF/um
xreplica_wire       RWL          VSS  cparasitic c=3f

.ends lr_row_decoder
