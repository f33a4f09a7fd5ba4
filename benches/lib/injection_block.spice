* INJECTION BLOCK
* bias_gen and the injection cells with x held at vcm, one pixel and one
* blind element whose thermal nodes are pinned at their starting heating.
* The CTIA (in reset) and the S/H (tracking, so that its hold node has a DC
* path) are only loads on bias_gen here. The row controls row_en_h,
* row_en_hb, row_select and row_select_b come from injection_dc.spice or
* injection_lines.spice.
.param code=16 r0_active=8e6 r0_blind=8e6 rfactor_active=1 rfactor_blind=1 tscene=0

* SUPPLIES
vdd vdd 0 {vdd}

* BIAS AND LOADS
xbias vdd 0 vcm ib_ctia ib_sh ib_inj bias_gen
xctia vdd 0 ib_ctia vcm xc xc vc test 0 vdd vdd 0 0 0 0 vdd vdd vdd 0 vdd ctia
xsh vdd 0 ib_sh vc out vdd 0 sample_hold
ctest test 0 30f

* INJECTION
xinjection_bias vdd 0 ib_inj vcm vgar vga na vgbr vgb nb dump injection_bias
xinjection_core vdd 0 x col blind dump vgar vga na vgbr vgb nb row_en_h row_en_hb
+ trim0 trim1 trim2 trim3 trim4 trim0_b trim1_b trim2_b trim3_b trim4_b injection_core
vtrim0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim0_b trim0_b 0 {vdd*(1-floor(code/1)+2*floor(code/2))}
vtrim1_b trim1_b 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
vtrim2_b trim2_b 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
vtrim3_b trim3_b 0 {vdd*(1-floor(code/8)+2*floor(code/16))}
vtrim4_b trim4_b 0 {vdd*(1-floor(code/16)+2*floor(code/32))}

* SUMMING NODE
* An ideal copy of vcm holds x, so i(vx) is the current that the injection
* delivers into x.
vx x xs 0
ex xs 0 vcm 0 1

* BOLOMETERS
vactive col col_meter 0
xpixel col_meter 0 row_select pixel r0={r0_active} rfactor={rfactor_active} relative=1 tscene={tscene} gpin=1e3
vblind blind_meter blind 0
xblind vdd blind_meter row_select_b blind_element r0={r0_blind} rfactor={rfactor_blind} gpin=1e3
xcolumn_load col 0 column_bus driven=1
xbank_load vdd blind 0 blind_bank driven=1
