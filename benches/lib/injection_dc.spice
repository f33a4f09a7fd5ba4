* INJECTION AT ITS OPERATING POINT
* row_en high, the pixel's row switch and the bank's select on.
vrow_en row_en_h 0 {vdd}
vrow_en_b row_en_hb 0 0
vrow_select row_select 0 {vdd}
vrow_select_b row_select_b 0 0
