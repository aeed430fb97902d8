* drv: sram8t hold butterfly at a reduced supply
* Q and QB are forced in turn through a resistor switched between 1 mOhm and 1 POhm, so both
* curves come from one instance and its mismatch draw. WBL follows VDD times the gain of Ewbl.
Xdut wbl rbl wwl rwl w0 vdd 0 sram8t
Vdd vdd 0 {vdd}
Ewbl wbl 0 vdd 0 0
Vrbl rbl vdd 0
Vwwl wwl 0 0
Vrwl rwl 0 0
Vw0 w0 vdd 0
Vforce force 0 0
Rq xdut.q force 1e15
Rqb xdut.qb force 1e15
.end
