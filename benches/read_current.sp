* read_current: read-stack current of sram8t storing 0
Xdut wbl rbl wwl rwl w0 vdd 0 sram8t
Vdd vdd 0 {vdd}
Vwbl wbl 0 0
Vrbl rbl 0 {vdd}
Vwwl wwl 0 0
Vrwl rwl 0 {vdd}
Vw0 w0 0 {vdd}
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

* gmin is added across every junction; at the default 1e-12 S it carries about 2 pA at 1.8 V,
* as much as the cell leaks
.option gmin=1e-15

.control
set wr_singlescale
set wr_vecnames
op
wrdata read_current.txt v(xdut.q) v(xdut.qb) v(rbl) i(vrbl)
.endc
.end
