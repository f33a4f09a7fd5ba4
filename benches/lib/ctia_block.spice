* CTIA BLOCK
* bias_gen, the CTIA and the S/H on one tester line's timing, with the
* injection cells idle (row_en low) on x for their capacitance. An ideal
* current into x puts a known charge on it during integration.
.param gain_code=3 range_code=0 current=0

* SUPPLIES
vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* LINE CONTROLS
* Mid-scale is sampled during the reset (4 to 8 us), the reset opens at 10 us,
* the S/H takes the integrated level from 134 to 140 us and the reset closes
* at 142 us, as on a tester line.
vctia_rst ctia_rst 0 pwl(0 {vlogic} 10u {vlogic} 10.005u 0 142u 0 142.005u {vlogic})
vsample sample 0 pwl(0 0 4u 0 4.005u {vlogic} 8u {vlogic} 8.005u 0 134u 0 134.005u {vlogic}
+ 140u {vlogic} 140.005u 0)
xls_ctia_rst vdd 0 vlogic ctia_rst rst rst_b level_shifter
xls_sample vdd 0 vlogic sample sample_h sample_hb level_shifter

* STATIC CODES
vgain0 gain0 0 {vdd*(floor(gain_code/1)-2*floor(gain_code/2))}
vgain1 gain1 0 {vdd*(floor(gain_code/2)-2*floor(gain_code/4))}
vgain2 gain2 0 {vdd*(floor(gain_code/4)-2*floor(gain_code/8))}
vgain0_b gain0_b 0 {vdd*(1-floor(gain_code/1)+2*floor(gain_code/2))}
vgain1_b gain1_b 0 {vdd*(1-floor(gain_code/2)+2*floor(gain_code/4))}
vgain2_b gain2_b 0 {vdd*(1-floor(gain_code/4)+2*floor(gain_code/8))}
vrange range 0 {vdd*range_code}
vrange_b range_b 0 {vdd*(1-range_code)}

* BLOCKS
xbias vdd 0 vcm ib_ctia ib_sh ib_inj bias_gen
xinjection_bias vdd 0 ib_inj vcm vgar vga na vgbr vgb nb dump injection_bias
xinjection_core vdd 0 x col blind dump vgar vga na vgbr vgb nb 0 vdd
+ 0 0 0 0 vdd vdd vdd vdd vdd 0 injection_core
xcolumn_load col 0 column_bus driven=0
xbank_load vdd blind 0 blind_bank driven=0
xctia vdd 0 ib_ctia vcm x x vc test 0 vdd rst rst_b gain0 gain1 gain2 gain0_b gain1_b gain2_b
+ range range_b ctia
ctest test 0 30f
xsh vdd 0 ib_sh vc out sample_h sample_hb sample_hold
cload out 0 2p
cwire_x x 0 60f
cwire_vc vc 0 100f
cwire_vcm vcm 0 50f
cwire_out out 0 80f

* TEST CURRENT
* A trapezoid of current into x from 20 to 121 us with 1 us edges puts exactly
* current * 100 us of charge, all inside the integration.
iin 0 x pwl(0 0 20u 0 21u {current} 120u {current} 121u 0)

* The hold node floats while sample is low, so it gets a starting value.
.ic v(xsh.hold)=1.05
