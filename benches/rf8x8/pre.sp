* pre: col_pre charges a discharged RBL loaded by eight sram8t cells
Xpre pre_n rbl vdd col_pre
Vdd vdd 0 {vdd}
Vpre pre_n 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Xc0 0 rbl 0 0 vdd vdd 0 sram8t
Xc1 0 rbl 0 0 vdd vdd 0 sram8t
Xc2 0 rbl 0 0 vdd vdd 0 sram8t
Xc3 0 rbl 0 0 vdd vdd 0 sram8t
Xc4 0 rbl 0 0 vdd vdd 0 sram8t
Xc5 0 rbl 0 0 vdd vdd 0 sram8t
Xc6 0 rbl 0 0 vdd vdd 0 sram8t
Xc7 0 rbl 0 0 vdd vdd 0 sram8t
.ic v(rbl)=0

.control
save v(pre_n) v(rbl) v(vdd)
tran 5p 4n 0 5p
let level = v(vdd)[0] * 0.9
let half = v(vdd)[0] / 2
meas tran precharge_s trig v(pre_n) val=$&half fall=1 targ v(rbl) val=$&level rise=1
let precharge_ns = precharge_s * 1e9
echo "precharge_ns = $&precharge_ns"
.endc
.end
