* lucidread hold SNM testbench
* =============================================================================
*  hold_snm.sp                   hold butterfly at the idle VSSA level
* =============================================================================

.include ../build/cells/lr_bitcell.spice

* Highest idle level of VSSA over the five corners: ff_hot in the array_footer
* run of commit 0c1f616, schematic
.param vssa_idle=0.2532

* -----------------------------------------------------------------------------
*  Cell in idle
* -----------------------------------------------------------------------------
vsup  vdd   0  {vdd}
vsrc  vssa  0  {vssa_idle}
vwl   wl    0  0
vbl   bl    0  {vdd}
vblb  blb   0  {vdd}
xdut  bl blb wl vdd 0 vssa  lr_bitcell

* -----------------------------------------------------------------------------
*  Storage node forcing
* -----------------------------------------------------------------------------
* One swept source reaches either storage node through its own resistor.
* The resistor of the side not forced is raised to 1 Tohm between sweeps,
* so one instance, with one mismatch draw, gives both halves of the butterfly.
vforce  force  0  0
rforceq   force  xdut.q   1m
rforceqb  force  xdut.qb  1T

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let vmax = v(vdd)
set vend = "$&vmax"

* QB against forced Q
dc vforce 0 $vend 1m
wrdata butterfly_q.dat v(vdd) v(xdut.q) v(xdut.qb)

* Q against forced QB
alter rforceq  resistance = 1T
alter rforceqb resistance = 1m
dc vforce 0 $vend 1m
wrdata butterfly_qb.dat v(vdd) v(xdut.q) v(xdut.qb)
.endc

.end
