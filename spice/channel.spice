* CHANNEL
* One column readout channel. Control inputs are 1.2 V logic; every one is
* shifted to vdd by its own level shifter.
.subckt channel vdd vss vlogic col blind test out
+ row_en ctia_rst sample test_en trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 range

* BIAS
xbias vdd vss vcm ib_ctia ib_sh ib_inj bias_gen

* INJECTION
xinjection_bias vdd vss ib_inj vcm vgar vga na vgbr vgb nb dump injection_bias
xinjection_core vdd vss x col blind dump vgar vga na vgbr vgb nb row_en_h row_en_hb
+ trim0_h trim1_h trim2_h trim3_h trim4_h trim0_hb trim1_hb trim2_hb trim3_hb trim4_hb
+ injection_core

* CTIA
xctia vdd vss ib_ctia vcm x x vc test test_en_h test_en_hb ctia_rst_h ctia_rst_hb
+ gain0_h gain1_h gain2_h gain0_hb gain1_hb gain2_hb range_h range_hb
+ ctia

* SAMPLE AND HOLD
xsample_hold vdd vss ib_sh vc out sample_h sample_hb sample_hold

* LEVEL SHIFTERS
xls_row_en vdd vss vlogic row_en row_en_h row_en_hb level_shifter
xls_ctia_rst vdd vss vlogic ctia_rst ctia_rst_h ctia_rst_hb level_shifter
xls_sample vdd vss vlogic sample sample_h sample_hb level_shifter
xls_test_en vdd vss vlogic test_en test_en_h test_en_hb level_shifter
xls_trim0 vdd vss vlogic trim0 trim0_h trim0_hb level_shifter
xls_trim1 vdd vss vlogic trim1 trim1_h trim1_hb level_shifter
xls_trim2 vdd vss vlogic trim2 trim2_h trim2_hb level_shifter
xls_trim3 vdd vss vlogic trim3 trim3_h trim3_hb level_shifter
xls_trim4 vdd vss vlogic trim4 trim4_h trim4_hb level_shifter
xls_gain0 vdd vss vlogic gain0 gain0_h gain0_hb level_shifter
xls_gain1 vdd vss vlogic gain1 gain1_h gain1_hb level_shifter
xls_gain2 vdd vss vlogic gain2 gain2_h gain2_hb level_shifter
xls_range vdd vss vlogic range range_h range_hb level_shifter

* ESTIMATED WIRE LOADS
* Routing between the blocks, which no cell's layout holds. The column and
* blind ports reach only injection_core, whose extraction carries their
* wiring.
cwire_x x vss 60f
cwire_vc vc vss 100f
cwire_vcm vcm vss 50f
cwire_out out vss 80f
cwire_test test vss 30f
.ends channel
