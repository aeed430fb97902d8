* w0: row_w0 levels, W0 = not WWL
Xdut wwl w0 vdd 0 row_w0
Vdd vdd 0 {vdd}
Vwwl wwl 0 0

.control
op
let level = v(w0)
let supply = v(vdd)
set w0_high = $&level
set supply = $&supply
alter vwwl dc = $supply
op
let level = v(w0)
echo "w0_high_v = $w0_high"
echo "w0_low_v = $&level"
.endc
.end
