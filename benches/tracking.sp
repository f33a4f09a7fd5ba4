tracking: source tracking of the two common-gate devices against their replicas
.param irep=0.476u ibolo_low=125n ibolo_high=480n rrep=1.6e6

* SUPPLIES AND STATIC CONTROLS
* Trim code 16, row_en high.
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* INJECTION CORE
xdut vdd 0 x col blind dump vgar vga na vgbr vgb nb high low
+ low low low low high high high high high low
+ injection_core

* REPLICAS
* Bench current sources and resistors in place of injection_bias. The gates
* take the replica voltages through a bench resistor, with no filter.
irep_a vdd vgar {irep}
ra na 0 {rrep}
rga vgar vga 1k
rb vdd nb {rrep}
irep_b vgbr 0 {irep}
rgb vgbr vgb 1k

* SUMMING AND DUMP NODES
vx x 0 1.05
vdump dump 0 1.05

* BOLOMETER CURRENTS
ia col 0 {ibolo_low}
ib vdd blind {ibolo_low}

.control
op
let va = v(col)
let vb = v(blind)
set va_low = "$&va"
set vb_low = "$&vb"
alter ia dc = 480n
alter ib dc = 480n
op

* bolometer voltage movement on each side, then the difference
let move_a_mv = 1000 * (v(col) - $va_low)
let move_b_mv = 1000 * ($vb_low - v(blind))
let tracking_error_mv = move_a_mv - move_b_mv
let tracking_error_pct = 100 * tracking_error_mv / 800
print move_a_mv move_b_mv tracking_error_mv tracking_error_pct
.endc
.end
