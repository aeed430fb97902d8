* write_trip: write trip points of sram8t by write-bitline sweep
* Q and QB can be forced in turn through Rq and Rqb, each switched between 1 mOhm and 1e18 Ohm.
Xdut wbl rbl wwl rwl w0 vdd 0 sram8t
Vdd vdd 0 {vdd}
Vwbl wbl 0 0
Vrbl rbl 0 {vdd}
Vwwl wwl 0 {vdd}
Vrwl rwl 0 0
Vw0 w0 0 0
Vforce force 0 0
Rq xdut.q force 1e18
Rqb xdut.qb force 1e18

* gmin is added across every junction; at the default 1e-12 S it carries about 2 pA at 1.8 V,
* as much as the cell leaks
.option gmin=1e-15
.end
