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

* JUNCTIONS
* The kit's subcircuits compute each switch's drain area and perimeter from
* w and ng; mult is the count of switches that the array adds.
op
let column_ad = @n.xcolumn.xswitch.nsg13_hv_nmos[ad] * 1e12
let column_pd = @n.xcolumn.xswitch.nsg13_hv_nmos[pd] * 1e6
let column_switches = @n.xcolumn.xswitch.nsg13_hv_nmos[mult]
let bank_ad = @n.xbank.xswitch.nsg13_hv_pmos[ad] * 1e12
let bank_pd = @n.xbank.xswitch.nsg13_hv_pmos[pd] * 1e6
let bank_switches = @n.xbank.xswitch.nsg13_hv_pmos[mult]
echo "column_drain_area_um2 = $&column_ad"
echo "column_drain_perimeter_um = $&column_pd"
echo "column_switches = $&column_switches"
echo "blind_drain_area_um2 = $&bank_ad"
echo "blind_drain_perimeter_um = $&bank_pd"
echo "blind_switches = $&bank_switches"

* TOTALS
ac lin 1 100k 100k
let column = -imag(i(vcol)) / (2 * pi * 100k) * 1e12
let bank = -imag(i(vblind)) / (2 * pi * 100k) * 1e12
echo "column_load_pf = $&column"
echo "blind_load_pf = $&bank"
.endc
.end
