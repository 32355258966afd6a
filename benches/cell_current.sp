* lucidread cell read current testbench
* =============================================================================
*  cell_current.sp               read current of array and canary cells
* =============================================================================

.include ../build/cells/lr_bitcell.spice
.include ../build/cells/lr_canary_cell.spice

* -----------------------------------------------------------------------------
*  Cells under read bias
* -----------------------------------------------------------------------------
* Both cells hold 0 on BL's side, the bitlines sit 100 mV under VDD as in the
* middle of a read, and the wordline is fully up.
vsup     vdd      0  {vdd}
vwl      wl       0  {vdd}
varray   bl_array 0  {vdd - 0.1}
vcanary  bl_canary 0 {vdd - 0.1}
vblb     blb      0  {vdd}
xarray   bl_array  blb wl vdd 0 0  lr_bitcell
xcanary  bl_canary blb wl vdd 0 0  lr_canary_cell

.nodeset v(xarray.q)=0 v(xarray.qb)={vdd} v(xcanary.q)=0 v(xcanary.qb)={vdd}

.control
option numdgt=7
op
let array_cell_ua = -1e6 * i(varray)
let canary_cell_ua = -1e6 * i(vcanary)
let held = v(xarray.qb) - v(xarray.q)
let canary_held = v(xcanary.qb) - v(xcanary.q)
if held < 0.5 * v(vdd)
  echo "ERROR: the array cell lost its stored 0 under read bias"
  quit 1
end
if canary_held < 0.5 * v(vdd)
  echo "ERROR: the canary cell lost its stored 0 under read bias"
  quit 1
end
let canary_ratio_dc = canary_cell_ua / array_cell_ua
print array_cell_ua canary_cell_ua canary_ratio_dc
.endc

.end
