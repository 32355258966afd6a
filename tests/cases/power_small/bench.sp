* small macro bench (written by hand for the power split test)
.include ../netlist/lucidread.sp
vdd    vddm 0 {vdd}
vbench vddb 0 {vdd}
xm clk q vddm 0 lucidread
.save i(vdd) v(q)
.meas tran qc0 integ i(vdd) from=1n to=11n
.meas tran qc1 integ i(vdd) from=11n to=21n
.meas tran read_energy_pj param='-1e12 * vdd * (qc0 + qc1) / 2'
.meas tran istby avg i(vdd) from=30n to=40n
.meas tran standby_ua param='-1e6 * istby'
.end
