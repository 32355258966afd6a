* =============================================================================
*  lr_timing_core.sp             replica bitline timer and SAE driver
* =============================================================================

.subckt lr_timing_core RWL RM0 RM1 RM2 RM3 PCH_N SAE VDD VSS

* -----------------------------------------------------------------------------
*  RBL precharge
* -----------------------------------------------------------------------------
* Three precharge cells restore the MIM load before the next access
xpre0  RBL RBLB PCH_N VDD  lr_precharge
xpre1  RBL RBLB PCH_N VDD  lr_precharge
xpre2  RBL RBLB PCH_N VDD  lr_precharge

* -----------------------------------------------------------------------------
*  Replica load column
* -----------------------------------------------------------------------------
* Sixteen cells with their wordline off give RBL the drain load of an array
* bitline. RBLB only carries the cells' other side.
xrl0   RBL RBLB VDD VSS  lr_replica_cell
xrl1   RBL RBLB VDD VSS  lr_replica_cell
xrl2   RBL RBLB VDD VSS  lr_replica_cell
xrl3   RBL RBLB VDD VSS  lr_replica_cell
xrl4   RBL RBLB VDD VSS  lr_replica_cell
xrl5   RBL RBLB VDD VSS  lr_replica_cell
xrl6   RBL RBLB VDD VSS  lr_replica_cell
xrl7   RBL RBLB VDD VSS  lr_replica_cell
xrl8   RBL RBLB VDD VSS  lr_replica_cell
xrl9   RBL RBLB VDD VSS  lr_replica_cell
xrl10  RBL RBLB VDD VSS  lr_replica_cell
xrl11  RBL RBLB VDD VSS  lr_replica_cell
xrl12  RBL RBLB VDD VSS  lr_replica_cell
xrl13  RBL RBLB VDD VSS  lr_replica_cell
xrl14  RBL RBLB VDD VSS  lr_replica_cell
xrl15  RBL RBLB VDD VSS  lr_replica_cell

* -----------------------------------------------------------------------------
*  Pull-down bank
* -----------------------------------------------------------------------------
* RM[i] = 1 switches its units off, so the bank holds 16 - RM units and
* code 0 is the fastest. A unit is a cell read path (about 41 uA averaged
* over the fall to the trip point at tt), so the fall takes about
* 1.1 ns / (16 - RM) at tt on top of a fixed 0.16 ns.
xen0   EN0 RM0 VDD VSS  sg13g2_inv_1
xen1   EN1 RM1 VDD VSS  sg13g2_inv_1
xen2   EN2 RM2 VDD VSS  sg13g2_inv_1
xen3   EN3 RM3 VDD VSS  sg13g2_inv_1

xu_on  RBL RWL VDD VSS  lr_rm_unit
xu0_0  RBL RWL EN0 VSS  lr_rm_unit
xu1_0  RBL RWL EN1 VSS  lr_rm_unit
xu1_1  RBL RWL EN1 VSS  lr_rm_unit
xu2_0  RBL RWL EN2 VSS  lr_rm_unit
xu2_1  RBL RWL EN2 VSS  lr_rm_unit
xu2_2  RBL RWL EN2 VSS  lr_rm_unit
xu2_3  RBL RWL EN2 VSS  lr_rm_unit
xu3_0  RBL RWL EN3 VSS  lr_rm_unit
xu3_1  RBL RWL EN3 VSS  lr_rm_unit
xu3_2  RBL RWL EN3 VSS  lr_rm_unit
xu3_3  RBL RWL EN3 VSS  lr_rm_unit
xu3_4  RBL RWL EN3 VSS  lr_rm_unit
xu3_5  RBL RWL EN3 VSS  lr_rm_unit
xu3_6  RBL RWL EN3 VSS  lr_rm_unit
xu3_7  RBL RWL EN3 VSS  lr_rm_unit

* -----------------------------------------------------------------------------
*  RBL load
* -----------------------------------------------------------------------------
* RBL is about 93 fF in all: 75 fF of MIM and 18 fF of cells, units, wire,
* precharge and trip gate. A 0.5 V fall to the trip point at 41 uA a unit
* takes 1.1 ns at code 15 and 70 ps at code 0, so each code step is at least
* 2 % of the RWL to SAE delay.
xcadd  RBL VSS  cap_cmim w=7u l=7u
* RBL wire, 16 rows of 2.4 um on Metal2 at 0.2 fF/um
xcwire RBL VSS  cparasitic c=7.7f

* -----------------------------------------------------------------------------
*  SAE driver
* -----------------------------------------------------------------------------
xsae   RBL SAE VDD VSS  lr_sae_driver

.ends lr_timing_core
