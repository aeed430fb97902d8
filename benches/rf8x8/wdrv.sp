* wdrv: col_wdrv writes a 0 and then a 1 into an sram8t through its write access
* WWL is pulsed twice for 2 ns, and row_w0 lowers W0 in the row for each pulse. The cell starts at 1,
* and Q is read 1.4 ns after each pulse ends. The time a write takes is the write bench's (write_pulse).
Xdrv d wbl vdd 0 col_wdrv
Xrow wwl w0 vdd 0 row_w0
Xcell wbl rbl wwl 0 w0 vdd 0 sram8t
Vdd vdd 0 {vdd}
Vrbl rbl 0 {vdd}
Vd d 0 pwl(0 0 5n 0 5.1n {vdd})
Vwwl wwl 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 6n 0 6.1n {vdd} 8n {vdd} 8.1n 0)
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.control
save v(wwl) v(xcell.q) v(wbl) v(w0) v(vdd)
tran 5p 10n 0 5p
meas tran q_after_write0_v find v(xcell.q) at=4.5n
meas tran q_after_write1_v find v(xcell.q) at=9.5n
meas tran wbl_low_v find v(wbl) at=2.5n
meas tran w0_in_write_v find v(w0) at=2n
.endc
.end
