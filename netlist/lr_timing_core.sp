* =============================================================================
*  lr_timing_core.sp             replica bitline timer, trip latch, SAE driver
* =============================================================================

.subckt lr_timing_core RWL RM0 RM1 RM2 RM3 PCH_N SAE TRIP VDD VSS

* -----------------------------------------------------------------------------
*  RBL precharge
* -----------------------------------------------------------------------------
xpre   RBL PCH_N VDD  lr_replica_precharge

* -----------------------------------------------------------------------------
*  Replica load column
* -----------------------------------------------------------------------------
* Sixteen bare pass gates give RBL the drain load of an array bitline.
xrl0   RBL VSS  lr_replica_cell
xrl1   RBL VSS  lr_replica_cell
xrl2   RBL VSS  lr_replica_cell
xrl3   RBL VSS  lr_replica_cell
xrl4   RBL VSS  lr_replica_cell
xrl5   RBL VSS  lr_replica_cell
xrl6   RBL VSS  lr_replica_cell
xrl7   RBL VSS  lr_replica_cell
xrl8   RBL VSS  lr_replica_cell
xrl9   RBL VSS  lr_replica_cell
xrl10  RBL VSS  lr_replica_cell
xrl11  RBL VSS  lr_replica_cell
xrl12  RBL VSS  lr_replica_cell
xrl13  RBL VSS  lr_replica_cell
xrl14  RBL VSS  lr_replica_cell
xrl15  RBL VSS  lr_replica_cell

* -----------------------------------------------------------------------------
*  Pull-down bank
* -----------------------------------------------------------------------------
* RM[i] = 1 switches its units off, so the bank holds 16 - RM units and
* code 0 is the fastest. A unit carries about half a cell's read current.
xen0   RM0 EN0 VDD VSS  lr_inv
xen1   RM1 EN1 VDD VSS  lr_inv
xen2   RM2 EN2 VDD VSS  lr_inv
xen3   RM3 EN3 VDD VSS  lr_inv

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
* Half the units' current on about half the load keeps the fall of the
* previous core: MIM, 16 load cells, 16 unit drains, precharge, trip gate and
* wire.
xcadd  RBL VSS  cap_cmim w=6.4u l=6.4u
* RBL wire, 16 rows of 2.4 um on Metal2 at 0.2 fF/um
xcwire RBL VSS  cparasitic c=7.7f

* -----------------------------------------------------------------------------
*  Trip latch and SAE driver
* -----------------------------------------------------------------------------
xtrip  RBL PCH_N TRIP VDD VSS  lr_trip_latch
xsae   TRIP SAE VDD VSS  lr_sae_driver

.ends lr_timing_core
