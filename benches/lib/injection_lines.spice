* INJECTION LINES
* Two lines of the sequencer's timing from the operating point of a read
* phase (row_en low). The pixel's row switch and the bank's select follow
* row_en through a level shifter, as the array's do. Thermal nodes stay
* pinned, so the charge that the second line puts on x differs from its
* operating-point current only by what the line's start disturbs.
vlogic vlogic 0 {vlogic}

* row_en high in cycles 0 to 70 of lines starting at 10 us and 270 us
vrow_en row_en 0 pwl(0 0 10u 0 10.005u {vlogic} 152u {vlogic} 152.005u 0
+ 270u 0 270.005u {vlogic} 412u {vlogic} 412.005u 0)
xls_row_en vdd 0 vlogic row_en row_en_h row_en_hb level_shifter
xrow_driver vdd 0 vlogic row_en row_select row_select_b level_shifter
