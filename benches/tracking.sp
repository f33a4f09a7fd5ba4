* Source tracking of the common-gate pair at 50 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 50
.option reltol=1e-4

.param vsup=3.3 irep=0.477u idac=25.1n

* SUPPLIES
vdd vdd 0 {vsup}
vx x 0 1.05
vxb xb 0 1.05

* NMOS SIDE
xmar vga vga na 0 sg13_hv_nmos w=500u l=1u ng=25 m=1
xra0 na ra1 0 rhigh w=1u l=141u m=1 b=0
xra1 ra1 ra2 0 rhigh w=1u l=141u m=1 b=0
xra2 ra2 ra3 0 rhigh w=1u l=141u m=1 b=0
xra3 ra3 ra4 0 rhigh w=1u l=141u m=1 b=0
xra4 ra4 ra5 0 rhigh w=1u l=141u m=1 b=0
xra5 ra5 ra6 0 rhigh w=1u l=141u m=1 b=0
xra6 ra6 ra7 0 rhigh w=1u l=141u m=1 b=0
xra7 ra7 0 0 rhigh w=1u l=141u m=1 b=0
irepa vdd vga {irep}
xma x vga a 0 sg13_hv_nmos w=100u l=1u ng=5 m=1
ia a 0 125n

* PMOS SIDE
* The trim DAC at code 16 is replaced by its current into the resistor node.
xrb0 vdd rb1 0 rhigh w=1u l=141u m=1 b=0
xrb1 rb1 rb2 0 rhigh w=1u l=141u m=1 b=0
xrb2 rb2 rb3 0 rhigh w=1u l=141u m=1 b=0
xrb3 rb3 rb4 0 rhigh w=1u l=141u m=1 b=0
xrb4 rb4 rb5 0 rhigh w=1u l=141u m=1 b=0
xrb5 rb5 rb6 0 rhigh w=1u l=141u m=1 b=0
xrb6 rb6 rb7 0 rhigh w=1u l=141u m=1 b=0
xrb7 rb7 nb 0 rhigh w=1u l=84.6u m=1 b=0
idac nb 0 {idac}
xmbr vgb vgb nb vdd sg13_hv_pmos w=2200u l=2u ng=100 m=1
irepb vgb 0 {irep}
xmb xb vgb b vdd sg13_hv_pmos w=440u l=2u ng=20 m=1
ib 0 b 125n

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

op
let va = v(a)
let vb = v(b)
set va_low = $&va
set vb_low = $&vb
alter ia dc=480n
alter ib dc=480n
op
let va_125n = $va_low
let vb_125n = $vb_low
let va_480n = v(a)
let vb_480n = v(b)

* bolometer voltage movement on each side, then the difference
let move_a_mv = 1000*(va_480n - va_125n)
let move_b_mv = 1000*(vb_125n - vb_480n)
let tracking_error_mv = move_a_mv - move_b_mv
let tracking_error_pct = 100*tracking_error_mv/800
print va_125n va_480n vb_125n vb_480n
print move_a_mv move_b_mv tracking_error_mv tracking_error_pct
.endc
.end
