* drv_hold: sram8t copies held at a reduced supply
* One copy for each stored value at each WBL level. RBL and W0 follow VDD and both word lines are
* low, as in the retention bench. The supply source Vdd is written by benches/drv_hold.py.
Xzero0 0 vdd 0 0 vdd vdd 0 sram8t
Xone0 0 vdd 0 0 vdd vdd 0 sram8t
Xzero1 vdd vdd 0 0 vdd vdd 0 sram8t
Xone1 vdd vdd 0 0 vdd vdd 0 sram8t
.ic v(xzero0.q)=0 v(xzero0.qb)={vdd} v(xone0.q)={vdd} v(xone0.qb)=0
.ic v(xzero1.q)=0 v(xzero1.qb)={vdd} v(xone1.q)={vdd} v(xone1.qb)=0
.save v(vdd) v(xzero0.q) v(xzero0.qb) v(xone0.q) v(xone0.qb) v(xzero1.q) v(xzero1.qb) v(xone1.q) v(xone1.qb)

* gmin is added across every junction. At -40 degC near the retention voltage the junctions pass
* less than gmin at 1e-15 S would, and at ss the figure fell from 0.351 V there to 0.276 V at
* 1e-18 S. From 1e-18 S to 1e-19 S it moves by at most one bisection step.
.option gmin=1e-18
.end
