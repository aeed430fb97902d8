* sense: trip point of the col_sense sense inverter
Xdut rbl sense_n q vdd 0 col_sense
Vdd vdd 0 {vdd}
Vrbl rbl 0 0

.control
op
let supply = v(vdd)
set supply = $&supply
dc vrbl 0 $supply 5m
let half = v(vdd)[0] / 2
meas dc sense_trip_v when v(sense_n)=$&half
meas dc q_trip_v when v(q)=$&half
.endc
.end
