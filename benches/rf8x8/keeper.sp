* keeper: col_keeper current at each trim code, against the read stack; and the weak leg alone
* holding a read of 1 on a column whose eight cells all store 0
* The currents are taken with RBL at half the supply, on the way down to the sense trip point.
* The keeper drives current into the RBL source and the read stack draws it out, hence the signs.
Xkeep kt0 kt1 0 rbl vdd 0 col_keeper
Vdd vdd 0 {vdd}
Vkt0 kt0 0 0
Vkt1 kt1 0 0
Vrbl rbl 0 {vdd/2}
* one cell reading a stored 0 from the same level
Xread wbl rbl2 0 vdd vdd vdd 0 sram8t
Vwbl wbl 0 0
Vrbl2 rbl2 0 {vdd/2}
.nodeset v(xread.q)=0 v(xread.qb)={vdd}

* the column in hold: sense, keeper at code 0, eight cells storing 0 with RWL low, RBL free
Xsense hrbl hsense_n hq vdd 0 col_sense
Xhold 0 0 hsense_n hrbl vdd 0 col_keeper
Xc0 0 hrbl 0 0 vdd vdd 0 sram8t
Xc1 0 hrbl 0 0 vdd vdd 0 sram8t
Xc2 0 hrbl 0 0 vdd vdd 0 sram8t
Xc3 0 hrbl 0 0 vdd vdd 0 sram8t
Xc4 0 hrbl 0 0 vdd vdd 0 sram8t
Xc5 0 hrbl 0 0 vdd vdd 0 sram8t
Xc6 0 hrbl 0 0 vdd vdd 0 sram8t
Xc7 0 hrbl 0 0 vdd vdd 0 sram8t
.nodeset v(hrbl)={vdd} v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)=0 v(xc2.qb)={vdd}
.nodeset v(xc3.q)=0 v(xc3.qb)={vdd} v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)=0 v(xc5.qb)={vdd}
.nodeset v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)=0 v(xc7.qb)={vdd}
* gmin at its default would leak about as much as the eight cells
.option gmin=1e-15

.control
* each op makes a new plot, so every figure is kept in a variable
op
let supply = v(vdd)
let current = -i(vrbl2) * 1e6
set supply = $&supply
set read = $&current
let current = i(vrbl) * 1e6
set code0 = $&current
let level = v(hrbl)
set hold = $&level
let level = v(hq)
set hold_q = $&level
alter vkt0 dc = $supply
op
let current = i(vrbl) * 1e6
set code1 = $&current
alter vkt0 dc = 0
alter vkt1 dc = $supply
op
let current = i(vrbl) * 1e6
set code2 = $&current
alter vkt0 dc = $supply
op
let current = i(vrbl) * 1e6
set code3 = $&current
let codes = vector(4)
let codes[0] = $code0
let codes[1] = $code1
let codes[2] = $code2
let codes[3] = $code3
let steps = codes[1,3] - codes[0,2]
let step = vecmin(steps)
let ratio = codes[3] / $read
echo "keeper_code0_ua = $code0"
echo "keeper_code1_ua = $code1"
echo "keeper_code2_ua = $code2"
echo "keeper_code3_ua = $code3"
echo "keeper_step_ua = $&step"
echo "read_stack_ua = $read"
echo "keeper_code3_ratio = $&ratio"
echo "hold_rbl_v = $hold"
echo "hold_q_v = $hold_q"
.endc
.end
