shifter: level_shifter delay from in to out and out_b with the load of the row_en controls

* SUPPLIES
vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* INPUT
* A 3 kohm source with 1 ns edges stands in for a kit sg13g2_buf_1 on vlogic.
* in rises at 20 ns and falls at 320 ns.
vsource source 0 pwl(0 0 20n 0 21n {vlogic} 320n {vlogic} 321n 0)
rsource source in 3k

* SHIFTER
xdut vdd 0 vlogic in out out_b level_shifter

* LOAD
* The heaviest pair in the channel is row_en_h on out and row_en_hb on
* out_b, which reach these gates of injection_core:
*   out    NMOS 4/0.6 x 2 (MENA, MENB), 1/0.6 x 6 (MENS, MES0 to MES4)
*          PMOS 4/0.5 (MPRB)
*   out_b  PMOS 4/0.5 x 2 (MENAP, MENBP), 1/0.5 (MENSP)
*          NMOS 4/0.6 (MPRA)
* Every other control reaches at most 2 um of NMOS and 4 um of PMOS gate on
* either side (gain_k, range). Sources and drains sit on the rails, so each
* channel inverts earlier in the edge than at the 0.8 to 1.05 V where the
* switches work. A 1 ns ramp over the whole swing of these gates alone draws
* 48.5 fF on out and 30.6 fF on out_b at typical.
xload_wide 0 out 0 0 sg13_hv_nmos w=4u l=0.6u ng=1 m=2
xload_narrow 0 out 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=6
xload_precharge vdd out vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
xload_b_wide vdd out_b vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=2
xload_b_narrow vdd out_b vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
xload_b_precharge 0 out_b 0 0 sg13_hv_nmos w=4u l=0.6u ng=1 m=1

* WIRE
* Inside injection_core (its extraction): row_en 19.70 fF, of which 8.97 fF
* to row_en_b, and row_en_b 15.87 fF. The coupling stays between out and
* out_b, which move apart, and the rest goes to ground:
*   19.70 - 8.97 = 10.73 fF on out, 15.87 - 8.97 = 6.90 fF on out_b
* Between the cells each line is taken as 400 um: across the row of
* shifters (140 um) and past the ctia (218 um) to the core's spines, rounded
* up, at 99.5 aF/um (benches/lib/array_loads.spice), 39.8 fF.
ccouple out out_b 8.97f
ccore out 0 10.73f
ccore_b out_b 0 6.90f
croute out 0 39.8f
croute_b out_b 0 39.8f

.control
set num_threads=1
* optran with zero time switches off the pseudo-transient fallback, so a
* failed operating point stops the run.
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

* START
* in low, out low and out_b high, both supplies as set.
op
let supply = v(vdd)
let logic = v(vlogic)
let in_start = v(in)
let out_start = v(out)
let out_b_start = v(out_b)
let start_ok = supply gt 2.69 and supply lt 3.61 and logic gt 1.07 and logic lt 1.33 and in_start lt 0.1 * logic and out_start lt 0.1 * supply and out_b_start gt 0.9 * supply
if start_ok = 0
  echo "shifter bench: not the start the bench set: vdd $&supply V, vlogic $&logic V, in $&in_start V, out $&out_start V, out_b $&out_b_start V"
  quit 1
end
echo "vdd_v = $&supply"
echo "vlogic_v = $&logic"
echo "start_ok = $&start_ok"

tran 10p 620n 0 20p
wrdata shifter.txt v(in) v(out) v(out_b)
.endc
.end
