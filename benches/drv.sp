* drv: sram8t hold butterfly at a reduced supply
* Q and QB are forced in turn through a resistor switched between 1 mOhm and 1e18 Ohm, so both
* curves come from one instance and its mismatch draw. WBL follows VDD times the gain of Ewbl.
Xdut wbl rbl wwl rwl w0 vdd 0 sram8t
Vdd vdd 0 {vdd}
Ewbl wbl 0 vdd 0 0
Vrbl rbl vdd 0
Vwwl wwl 0 0
Vrwl rwl 0 0
Vw0 w0 vdd 0
Vforce force 0 0
Rq xdut.q force 1e18
Rqb xdut.qb force 1e18

* gmin is added across every junction; at the default 1e-12 S it carries about 2 pA at 1.8 V,
* as much as the cell leaks, and at -40 degC near the retention voltage more than the devices
.option gmin=1e-15
.end
