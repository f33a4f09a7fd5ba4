* ARRAY LOADS
* What the array hangs on the channel's col and blind ports besides the
* elements that a bench drives itself. A bench passes the number of switches
* it instantiates (driven), and the rest of the switches sit here, off, as
* the kit's devices, so their drain junctions and overlaps follow corner and
* bias. The wire is a capacitor, from the kit's extraction rules (Magic's
* ihp-sg13g2-extract.tech, nominal section):
*   Metal2 line 0.5 um wide, one unrelated line 2 um away on one side,
*   one Metal3 row line 0.5 um wide crossing it at every row
*   area     18.180 aF/um2 x 0.5 um                     =  9.09 aF/um
*   fringe   2 x 34.798 aF/um                           = 69.60 aF/um
*   sidewall 40.981 / (2 - 0.033) aF/um                 = 20.83 aF/um
*   line                                                = 99.52 aF/um
*   crossing 0.25 um2 x 67.225 + 2 x 0.5 x (49.537 + 36.907) aF = 103 aF
* benches/loads.sp prints the total of each port at the corner, and the
* junctions and counts of the switches as simulated.

* COLUMN BUS
* 240 rows at the 70 um pitch: 16.8 mm x 99.52 aF/um + 240 x 103 aF = 1.697 pF
* of wire, and 240 row switches (10/0.6 um, two fingers, drain 1.9 um2 and
* 10.76 um as the kit computes them, 4.6 fF each at tt with col at 0.8 V),
* about 2.79 pF in all at tt. An off row switch has its
* gate and its pixel's end at vss.
.subckt column_bus col vss driven=1
xswitch col vss vss vss sg13_hv_nmos w=10u l=0.6u ng=2 m={240-driven}
cwire col vss 1.697p
.ends column_bus

* BLIND BANK
* 64 shielded elements at the 70 um pitch: 4.48 mm x 99.52 aF/um + 64 x 103 aF
* = 0.452 pF of wire, and 64 select switches (24/0.5 um, four fingers, drain
* 4.56 um2 and 25.52 um, 7.6 fF each at tt with blind at vdd - 0.8 V), about
* 0.94 pF in all at tt. An off
* select has its gate and its element's end at vdd.
.subckt blind_bank vdd blind vss driven=1
xswitch blind vdd vdd vdd sg13_hv_pmos w=24u l=0.5u ng=4 m={64-driven}
cwire blind vss 0.452p
.ends blind_bank
