dump: the dump node against vcm over the trim slices' net current, injection_bias alone with its channel loads

* SUPPLIES AND BIAS
* vcm and the injection sink are bias_gen's at the corner (corner params).
vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm vss {vcm}
vsense ib_inj sink 0
iinj sink vss {ib_inj}

* INJECTION BIAS
xdut vdd vss ib_inj vcm vgar vga na vgbr vgb nb dump injection_bias

* REPLICAS AND GATES OF INJECTION_CORE
* MAR and MBR at their sizes in injection_core. MA with its slice and MB
* with its slices hang on vga and vgb as gates only: drain and source sit
* on their replica's node, so they carry no current.
xmar vgar vgar na vss sg13_hv_nmos w=954.65u l=2u ng=305 m=1
xmbr vgbr vgbr nb vdd sg13_hv_pmos w=1986.875u l=2u ng=1445 m=1
xma_gates na vga na vss sg13_hv_nmos w=200.32u l=2u ng=64 m=1
xmb_gates nb vgb nb vdd sg13_hv_pmos w=440u l=2u ng=320 m=1

* DUMP LOAD
* Net current into dump: MB's slices not steered to x give (31 - code)
* units and MA's fixed slice takes 15 out, a unit being 0.3125 % of a
* 480 nA bolometer current. The sweep runs from code 31 to code 0.
idump vss dump 0

.control
set num_threads=1
* optran with zero time switches off ngspice's pseudo-transient fallback, so a
* failed operating point stops the run.
optran 1 1 1 0 0 0
op

* START CHECK
let supply = v(vdd)
let bias = i(vsense)
let sink = v(ib_inj)
let drop = v(vdd) - v(xdut.spr)
let column = v(na)
let blind = v(vdd) - v(nb)
let gate_a = v(vgar) - v(na)
let gate_b = v(nb) - v(vgbr)
let filter_a = abs(v(vga) - v(vgar))
let filter_b = abs(v(vgb) - v(vgbr))
let tail = v(xdut.tail) - v(vcm)
if supply < 2.6 | supply > 3.7 | bias < 0.3e-6 | bias > 0.7e-6 | sink < 0.4 | sink > (supply - 0.6)
  echo "start refused: vdd $&supply V, ib_inj $&bias A at $&sink V"
  quit 1
end
if drop < 0.3 | drop > 0.7 | column < 0.4 | column > 1.2 | blind < 0.4 | blind > 1.2
  echo "start refused: RPR drop $&drop V, na $&column V, vdd - nb $&blind V"
  quit 1
end
if gate_a < 0.3 | gate_a > 1.5 | gate_b < 0.3 | gate_b > 1.5 | filter_a > 1e-3 | filter_b > 1e-3
  echo "start refused: MAR $&gate_a V, MBR $&gate_b V, filters $&filter_a $&filter_b V"
  quit 1
end
if tail < 0.3 | tail > (supply - v(vcm) - 0.3)
  echo "start refused: follower tail $&tail V above vcm"
  quit 1
end
echo "start: vdd $&supply V, ib_inj $&bias A at $&sink V, na $&column V, vdd - nb $&blind V"

* SWEEP OF THE DUMP LOAD
* The stop lies half a unit past code 0, so the sweep holds exactly 32 points.
let unit = 0.003125 * 480e-9
let first = -15 * unit
let last = 16.5 * unit
dc idump $&first $&last $&unit
let offset = 1000 * (v(dump) - v(vcm))
if length(offset) <> 32
  echo "sweep gave $&length(offset) points, not 32"
  quit 1
end

* RESULTS
* Point k is code 31 - k.
let worst = vecmax(abs(offset))
let code0 = offset[31]
let code16 = offset[15]
let code31 = offset[0]
echo "dump_offset_code0_mv = $&code0"
echo "dump_offset_code16_mv = $&code16"
echo "dump_offset_code31_mv = $&code31"
echo "dump_offset_mv = $&worst"
.endc
.end
