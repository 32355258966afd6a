* lucidread DC write margin testbench
* =============================================================================
*  write_margin.sp               DC bitline flip voltage of lr_bitcell
* =============================================================================

.include ../build/cells/lr_bitcell.spice

* -----------------------------------------------------------------------------
*  Cell holding 1, wordline and BLB high
* -----------------------------------------------------------------------------
vsup  vdd  0  {vdd}
vwl   wl   0  {vdd}
vblb  blb  0  {vdd}
vbl   bl   0  {vdd}
xdut  bl blb wl vdd 0 0  lr_bitcell
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let vmax = v(vdd)
set vstart = "$&vmax"

* BL pulled down from VDD until the cell flips
dc vbl $vstart 0 -1m
wrdata write_sweep.dat v(vdd) v(bl) v(xdut.q) v(xdut.qb)
.endc

.end
