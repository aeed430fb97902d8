* butterfly: hold and read butterfly curves of sram8t
* Q and QB are forced in turn through a resistor that is switched between 1 mOhm and 1e18 Ohm,
* so both curves come from one instance and its mismatch draw.
Xdut wbl rbl wwl rwl w0 vdd 0 sram8t
Vdd vdd 0 {vdd}
Vwbl wbl 0 0
Vrbl rbl 0 {vdd}
Vwwl wwl 0 0
Vrwl rwl 0 0
Vw0 w0 0 {vdd}
Vforce force 0 0
Rq xdut.q force 1e18
Rqb xdut.qb force 1e18

* gmin is added across every junction; at the default 1e-12 S it carries about 2 pA at 1.8 V,
* as much as the cell leaks
.option gmin=1e-15

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let step = supply / 900
set supply = $&supply
set step = $&step
* rwl 0 holds, rwl 1 reads with RBL at VDD
foreach rwl 0 1
  if $rwl eq 1
    alter vrwl dc = $supply
  end
  foreach wbl 0 1
    if $wbl eq 1
      alter vwbl dc = $supply
    else
      alter vwbl dc = 0
    end
    * force Q, read QB
    alter rq resistance = 1e-3
    alter rqb resistance = 1e18
    dc vforce 0 $supply $step
    wrdata butterfly_rwl{$rwl}_wbl{$wbl}_q.txt v(force) v(xdut.q) v(xdut.qb)
    * force QB, read Q
    alter rq resistance = 1e18
    alter rqb resistance = 1e-3
    dc vforce 0 $supply $step
    wrdata butterfly_rwl{$rwl}_wbl{$wbl}_qb.txt v(force) v(xdut.q) v(xdut.qb)
  end
end
.endc
.end
