loads: capacitance of the column bus and the blind bank at the channel's ports
.include $ROOT/benches/lib/array_loads.spice

* Each port is held at its operating voltage, VBOL above vss for the column
* and below vdd for the bank, and driven by a 1 V AC source.
vdd vdd 0 {vdd}
vcol col 0 dc 0.8 ac 1
vblind blind 0 dc {vdd-0.8} ac 1
xcolumn col 0 column_bus driven=0
xbank vdd blind 0 blind_bank driven=0

.control
set num_threads=1
ac lin 1 100k 100k
let column = -imag(i(vcol)) / (2 * pi * 100k) * 1e12
let bank = -imag(i(vblind)) / (2 * pi * 100k) * 1e12
echo "column_load_pf = $&column"
echo "blind_load_pf = $&bank"
.endc
.end
