* PAIRS OF ELEMENTS
* Three tester lines of 260 us in one transient, driven from bench sources
* through kit buffers with no free-running clock. The run starts from the
* operating point of a read phase (row_en low, reset closed, sample low), and
* row_en rises at the start of each line, the first time 20 ns in, as in the
* tester, so that the transient's first steps are not taken on an edge. Each line has the tester's
* edges: mid-scale is sampled during the reset (4 to 8 us), the reset opens at
* 10 us, the S/H samples the integrated level from 134 to 140 us, and row_en
* falls and the reset closes at 142 us. Pair 'first' (0 is pair A, 1 is pair
* B) is read on lines 0 and 2 and the other pair on line 1. The code of the
* next line is presented at 160 us into the read phase of the line before.
.param first=0 code0=16 code1=16 code2=16 gain_code=3 range_code=0
+ r0=8e6 rfactor_a=1 rfactor_b=1

* SUPPLIES
vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}
vdd_bench vdd_bench 0 {vdd}

* LINE CONTROLS
vrow_en row_en_src 0 pwl(0 0 20n 0 25n {vlogic} 142u {vlogic} 142.005u 0 260u 0 260.005u {vlogic}
+ 402u {vlogic} 402.005u 0 520u 0 520.005u {vlogic} 662u {vlogic} 662.005u 0)
vctia_rst ctia_rst_src 0 pwl(0 {vlogic} 10u {vlogic} 10.005u 0 142u 0 142.005u {vlogic}
+ 270u {vlogic} 270.005u 0 402u 0 402.005u {vlogic}
+ 530u {vlogic} 530.005u 0 662u 0 662.005u {vlogic})
vsample sample_src 0 pwl(0 0 4u 0 4.005u {vlogic} 8u {vlogic} 8.005u 0
+ 134u 0 134.005u {vlogic} 140u {vlogic} 140.005u 0
+ 264u 0 264.005u {vlogic} 268u {vlogic} 268.005u 0
+ 394u 0 394.005u {vlogic} 400u {vlogic} 400.005u 0
+ 524u 0 524.005u {vlogic} 528u {vlogic} 528.005u 0
+ 654u 0 654.005u {vlogic} 660u {vlogic} 660.005u 0)
vtest_en test_en_src 0 0

* CODES BY LINE
.func bit(code, place) {floor(code/place)-2*floor(code/(2*place))}
vtrim0 trim0_src 0 pwl(0 {vlogic*bit(code0,1)} 160u {vlogic*bit(code0,1)} 160.005u {vlogic*bit(code1,1)}
+ 420u {vlogic*bit(code1,1)} 420.005u {vlogic*bit(code2,1)})
vtrim1 trim1_src 0 pwl(0 {vlogic*bit(code0,2)} 160u {vlogic*bit(code0,2)} 160.005u {vlogic*bit(code1,2)}
+ 420u {vlogic*bit(code1,2)} 420.005u {vlogic*bit(code2,2)})
vtrim2 trim2_src 0 pwl(0 {vlogic*bit(code0,4)} 160u {vlogic*bit(code0,4)} 160.005u {vlogic*bit(code1,4)}
+ 420u {vlogic*bit(code1,4)} 420.005u {vlogic*bit(code2,4)})
vtrim3 trim3_src 0 pwl(0 {vlogic*bit(code0,8)} 160u {vlogic*bit(code0,8)} 160.005u {vlogic*bit(code1,8)}
+ 420u {vlogic*bit(code1,8)} 420.005u {vlogic*bit(code2,8)})
vtrim4 trim4_src 0 pwl(0 {vlogic*bit(code0,16)} 160u {vlogic*bit(code0,16)} 160.005u {vlogic*bit(code1,16)}
+ 420u {vlogic*bit(code1,16)} 420.005u {vlogic*bit(code2,16)})
vgain0 gain0_src 0 {vlogic*bit(gain_code,1)}
vgain1 gain1_src 0 {vlogic*bit(gain_code,2)}
vgain2 gain2_src 0 {vlogic*bit(gain_code,4)}
vrange0 range0_src 0 {vlogic*range_code}

* KIT BUFFERS
xdrive_row_en vlogic 0 row_en_src row_en control_drive
xdrive_ctia_rst vlogic 0 ctia_rst_src ctia_rst control_drive
xdrive_sample vlogic 0 sample_src sample control_drive
xdrive_test_en vlogic 0 test_en_src test_en control_drive
xdrive_trim0 vlogic 0 trim0_src trim0 control_drive
xdrive_trim1 vlogic 0 trim1_src trim1 control_drive
xdrive_trim2 vlogic 0 trim2_src trim2 control_drive
xdrive_trim3 vlogic 0 trim3_src trim3 control_drive
xdrive_trim4 vlogic 0 trim4_src trim4 control_drive
xdrive_gain0 vlogic 0 gain0_src gain0 control_drive
xdrive_gain1 vlogic 0 gain1_src gain1 control_drive
xdrive_gain2 vlogic 0 gain2_src gain2 control_drive
xdrive_range vlogic 0 range0_src range control_drive

* CHANNEL
xchannel vdd 0 vlogic col blind test out row_en ctia_rst sample test_en
+ trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 range channel

* PAIR ADDRESSES
* Each address changes at 200 us into a line, while row_en is low.
vaddress_a address_a_src 0 pwl(0 {vlogic*(1-first)} 200u {vlogic*(1-first)} 200.005u {vlogic*first}
+ 460u {vlogic*first} 460.005u {vlogic*(1-first)})
vaddress_b address_b_src 0 pwl(0 {vlogic*first} 200u {vlogic*first} 200.005u {vlogic*(1-first)}
+ 460u {vlogic*(1-first)} 460.005u {vlogic*first})
xaddress_a address_a address_a_src vlogic 0 sg13g2_buf_1
xaddress_b address_b address_b_src vlogic 0 sg13g2_buf_1

* ROW AND BANK DRIVERS
* The array gates both the pixel's row switch and the blind bank's select
* with row_en, so neither element conducts during the read.
xgate_a row_a row_en address_a vlogic 0 sg13g2_and2_1
xgate_b row_b row_en address_b vlogic 0 sg13g2_and2_1
xrow_a vdd_bench 0 vlogic row_a select_a select_a_b level_shifter
xrow_b vdd_bench 0 vlogic row_b select_b select_b_b level_shifter

* COLUMN AND BANK
xpixel_a col 0 select_a pixel r0={r0} rfactor={rfactor_a} kscene=0
xpixel_b col 0 select_b pixel r0={r0} rfactor={rfactor_b} kscene=0
.include $ROOT/benches/lib/array_loads.spice
xcolumn_load col 0 column_bus driven=2
xblind_a vdd blind select_a_b blind_element r0={r0}
xblind_b vdd blind select_b_b blind_element r0={r0}
xbank_load vdd blind 0 blind_bank driven=2

* LOADS
ctest test 0 30f
cload out 0 2p

.ic v(xpixel_a.xbolo.y)=0 v(xpixel_b.xbolo.y)=0 v(xblind_a.xbolo.y)=0 v(xblind_b.xbolo.y)=0
+ v(xchannel.xsample_hold.hold)=1.05

* READ-PHASE GUESS
* With row_en low the drains of MA and MB and of their slices have no path
* but the device's own channel. Without a guess near the column and the blind
* node, the operating point failed at slow_cold, or settled on a point that
* left 2 mV across MA's gate filter and drifted away in the transient.
.nodeset v(xchannel.xinjection_core.ad)=0.9 v(xchannel.xinjection_core.as)=0.9
+ v(xchannel.xinjection_core.bx)=1.8 v(xchannel.xinjection_core.s0)=1.8 v(xchannel.xinjection_core.s1)=1.8
+ v(xchannel.xinjection_core.s2)=1.8 v(xchannel.xinjection_core.s3)=1.8 v(xchannel.xinjection_core.s4)=1.8
