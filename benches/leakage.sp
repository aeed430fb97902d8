* leakage: hold leakage of sram8t, every source counted
* Four copies in hold, each with its own sources: stored 0 and 1, each with WBL at 0 and at VDD.
* Each source node is named after its copy and pin, and its source is V followed by that name.

* stores 0, WBL at 0
Xq0w0 q0w0_wbl q0w0_rbl q0w0_wwl q0w0_rwl q0w0_w0 q0w0_vdd q0w0_vss sram8t
Vq0w0_vdd q0w0_vdd 0 {vdd}
Vq0w0_vss q0w0_vss 0 0
Vq0w0_wbl q0w0_wbl 0 0
Vq0w0_rbl q0w0_rbl 0 {vdd}
Vq0w0_wwl q0w0_wwl 0 0
Vq0w0_rwl q0w0_rwl 0 0
Vq0w0_w0 q0w0_w0 0 {vdd}
.nodeset v(xq0w0.q)=0 v(xq0w0.qb)={vdd}

* stores 0, WBL at VDD
Xq0w1 q0w1_wbl q0w1_rbl q0w1_wwl q0w1_rwl q0w1_w0 q0w1_vdd q0w1_vss sram8t
Vq0w1_vdd q0w1_vdd 0 {vdd}
Vq0w1_vss q0w1_vss 0 0
Vq0w1_wbl q0w1_wbl 0 {vdd}
Vq0w1_rbl q0w1_rbl 0 {vdd}
Vq0w1_wwl q0w1_wwl 0 0
Vq0w1_rwl q0w1_rwl 0 0
Vq0w1_w0 q0w1_w0 0 {vdd}
.nodeset v(xq0w1.q)=0 v(xq0w1.qb)={vdd}

* stores 1, WBL at 0
Xq1w0 q1w0_wbl q1w0_rbl q1w0_wwl q1w0_rwl q1w0_w0 q1w0_vdd q1w0_vss sram8t
Vq1w0_vdd q1w0_vdd 0 {vdd}
Vq1w0_vss q1w0_vss 0 0
Vq1w0_wbl q1w0_wbl 0 0
Vq1w0_rbl q1w0_rbl 0 {vdd}
Vq1w0_wwl q1w0_wwl 0 0
Vq1w0_rwl q1w0_rwl 0 0
Vq1w0_w0 q1w0_w0 0 {vdd}
.nodeset v(xq1w0.q)={vdd} v(xq1w0.qb)=0

* stores 1, WBL at VDD
Xq1w1 q1w1_wbl q1w1_rbl q1w1_wwl q1w1_rwl q1w1_w0 q1w1_vdd q1w1_vss sram8t
Vq1w1_vdd q1w1_vdd 0 {vdd}
Vq1w1_vss q1w1_vss 0 0
Vq1w1_wbl q1w1_wbl 0 {vdd}
Vq1w1_rbl q1w1_rbl 0 {vdd}
Vq1w1_wwl q1w1_wwl 0 0
Vq1w1_rwl q1w1_rwl 0 0
Vq1w1_w0 q1w1_w0 0 {vdd}
.nodeset v(xq1w1.q)={vdd} v(xq1w1.qb)=0

* gmin is added across every junction; at the default 1e-12 S it carries about 2 pA at 1.8 V,
* as much as the cell leaks, and part of it is not seen by any source
.option gmin=1e-15

.control
set wr_singlescale
set wr_vecnames
op
wrdata leakage.txt all
.endc
.end
