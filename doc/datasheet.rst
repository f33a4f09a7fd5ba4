dawnreadout datasheet
=====================

dawnreadout is the column readout channel of an uncooled microbolometer
array, an analog hard macro on IHP SG13G2. An active and a blind bolometer
are pulsed together for one line, and their currents meet with opposite
signs at the inverting input (x) of a capacitive transimpedance amplifier
(CTIA), so only their difference is integrated. A 5-bit ratio trim of the
blind current removes the residual of each pair, a 3-bit trim of the
integration capacitor removes the MIM spread from the gain, a range input
selects a low-gain mode for warm ambients, and a sample-and-hold with a PMOS
source follower drives the column output. The analog part runs on sg13_hv
devices from vdd = 2.7 to 3.6 V over 0 to 50 C. The sequencer
(``rtl/sequencer.sv``, sg13g2_stdcell) and the low side of the level
shifters run on vlogic = 1.2 V.

::

    vdd ─ blind bank ─ blind ─[MB, PMOS CG, 5-bit ratio trim]─┐
                                                              ├─ x ─┬─ CTIA ─ vc ─ S/H ─ PMOS follower ─ out
    vss ─ active pixel ─ col ─[MA, NMOS CG, fixed slice]──────┘     │
    test ─[test_en]─ x                                              └─ Cint (gain[2:0]) ∥ Crange (range), reset
    slices not steered to x ─> dump, held at vcm

    injection_core     MA, MB, replicas MAR and MBR, slices, enables, precharges
    injection_bias     replica current pair, RA = RB, gate filters, dump follower
    ctia               two-stage Miller amplifier, Cint, Crange, reset and test switches
    bias_gen           beta multiplier with start-up, bias sinks, vcm with fast settle
    sample_hold        sample switch with half-size dummies, 2 pF hold capacitor, PMOS follower
    level_shifter x13  row_en ctia_rst sample test_en trim[4:0] gain[2:0] range

Ports
-----

Every control input of the channel is a vlogic level, shifted to vdd by its
own level shifter. The sequencer's outputs row_en, ctia_rst and sample drive
the channel inputs of the same names.

.. list-table:: Channel (``spice/channel.spice``)
   :header-rows: 1
   :widths: 14 10 10 20 46

   * - Port
     - Direction
     - Domain
     - Range
     - Description
   * - vdd
     - supply
     - analog
     - 2.7 to 3.6 V
     - analog supply
   * - vss
     - supply
     -
     - 0 V
     - ground of both domains
   * - vlogic
     - supply
     - logic
     - 1.2 V (1.08 to 1.32 V)
     - logic supply of the level shifters and the sequencer
   * - col
     - analog
     - vdd
     - about 0.8 V at typical
     - column bus to the active bolometers, whose other end is vss
   * - blind
     - analog
     - vdd
     - about vdd - 0.8 V at typical
     - selected blind bolometer, whose other end is vdd
   * - test
     - analog in
     - vdd
     - test charge
     - production test input, joined to x while test_en is high
   * - out
     - analog out
     - vdd
     - 1 V window centred on mid-scale
     - held output, mid-scale being the output held on a ref_read line
   * - row_en
     - in
     - vlogic
     - 0 / vlogic
     - bias pulse for both bolometers, which the blind bank's select follows
   * - ctia_rst
     - in
     - vlogic
     - 0 / vlogic
     - integrator reset while high
   * - sample
     - in
     - vlogic
     - 0 / vlogic
     - S/H tracks while high and holds from its fall
   * - test_en
     - in
     - vlogic
     - 0 / vlogic
     - joins the test input to x
   * - trim[4:0]
     - in
     - vlogic
     - 0 to 31
     - blind-current ratio trim, 0.3125 % a code, code 16 balances equal
       bolometers, a higher code drives more blind current and lowers the
       output. It may change only while row_en is low.
   * - gain[2:0]
     - in
     - vlogic
     - 0 to 7
     - integration capacitor, Cint = 2.0 pF (0.895 + 0.03 code)
   * - range
     - in
     - vlogic
     - 0 / vlogic
     - low-gain mode, adds Crange (three copies of the Cint array on the
       same code)

.. list-table:: Sequencer (``rtl/sequencer.sv``)
   :header-rows: 1
   :widths: 14 10 10 20 46

   * - Port
     - Direction
     - Domain
     - Range
     - Description
   * - clk
     - in
     - vlogic
     - 500 kHz
     - line clock, one cycle is 2 us
   * - rst_n
     - in
     - vlogic
     - 0 / vlogic
     - asynchronous reset, active low, held low across at least one
       rising edge of clk
   * - ref_read
     - in
     - vlogic
     - 0 / vlogic
     - makes the next line a reference line, taken on the edge that starts
       cycle 0
   * - frame_start
     - in
     - vlogic
     - 0 / vlogic
     - restarts blind_sel at 0, taken on the edge that starts cycle 0. The
       first line after reset meets element 0 without it
   * - row_en, ctia_rst, sample
     - out
     - vlogic
     - 0 / vlogic
     - to the channel inputs of the same names, 0, 1 and 0 in reset, so no
       bolometer is biased while rst_n is held low
   * - blind_sel[5:0]
     - out
     - vlogic
     - 0 to 63
     - blind element of the line, one up every line, so a pixel row meets
       the same element in every frame
   * - line_done
     - out
     - vlogic
     - 0 / vlogic
     - high in cycle 129, the last cycle of the line, and in reset
   * - code_next
     - out
     - vlogic
     - 0 / vlogic
     - high in cycles 72 to 128. The array may change trim[4:0] only while
       it is high, and the code that stands at its fall is used on the next
       line

Array loads
-----------

Every figure of this datasheet is measured with the loads that the array
hangs on col and blind (``benches/lib/array_loads.spice``): the row switches
and select switches of the rows that are not read, as the kit's devices with
their junctions, and the wire, from the kit's extraction rules for a 0.5 um
Metal2 line with one neighbour 2 um away and a Metal3 row line crossing it at
every row. The loads bench prints the totals by .ac at each corner.

.. list-table::
   :header-rows: 1

   * - Port
     - Array
     - Wire
     - Switches
     - Total, typical / slow_cold / fast_hot
   * - col
     - 240 rows at 70 um, row switch 10/0.6 um hv NMOS
     - 16.8 mm, 1.697 pF
     - 240 x 4.6 fF
     - 2.794 / 2.803 / 2.785 pF
   * - blind
     - 64 elements at 70 um, select 24/0.5 um hv PMOS
     - 4.48 mm, 0.452 pF
     - 64 x 7.6 fF
     - 0.941 / 0.948 / 0.936 pF

Line timing
-----------

A line is 130 cycles of 2 us (260 us). The CTIA integrates for 130 us, from
the start of cycle 5 to the fall of sample at the start of cycle 70. Reset
closes and row_en falls one cycle later, so the held value is taken before
anything else moves. Every output is registered and changes on the clock edge
that starts its cycle. In reset the sequencer holds the read phase of cycle
129, and the first rising edge of clk after rst_n rises starts cycle 0 of a
whole line.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Signal
     - High in cycles
     - Notes
   * - row_en
     - 0 to 70
     - both bolometers conduct. While it is low, MB's drains are off and the
       column and blind node are precharged from their replicas.
   * - ctia_rst
     - 0 to 4, 71 to 129
     - integration from cycle 5 to 70
   * - sample, ordinary line
     - 67 to 69
     - falls at the start of cycle 70, one cycle before reset closes
   * - sample, ref_read line
     - 2 and 3
     - samples during reset, which gives mid-scale
   * - code_next
     - 72 to 128
     - on every line, ordinary or ref_read. The trim code for the next line
       is presented here, while row_en is low
   * - line_done
     - 129
     -

Gain modes
----------

Both gains hold after the production gain trim at 25 C (`Production
trim`_), which sets one gain code for both modes because Crange is three
copies of the trimmed Cint array.

.. list-table::
   :header-rows: 1

   * - Mode
     - range
     - Gain
     - Ambient
   * - high gain
     - low
     - 0.5 V/pC
     - 0 to 35 C
   * - low gain
     - high (Cint + Crange = 4 Cint)
     - 0.125 V/pC
     - above 35 C, up to 50 C

The output window is 1 V wide and centred on mid-scale, the output held on a
ref_read line. The model bench puts mid-scale at 1.668 V at typical, 1.855 V
at slow_cold and 1.436 V at fast_hot (block runs of the CI run at commit
f5ff4bb, every cell extracted).

At 25 C ambient in high gain, 30, 35 and 40 C skin scenes all land above
mid-scale, the warmer scene higher. In the scene bench of the CI run at
commit f5ff4bb (``.ci/run``, typical, every cell extracted) the 40 C scene
lay 150.6 mV above the 30 C scene, and the largest of the three outputs lay
172.6 mV from mid-scale (327.4 mV of headroom to the edge of the 1 V
window). The scene_span and scene_headroom rows of the table below
give the figures of the current run.

Electrical characteristics
--------------------------

.. include:: characteristics.rst

The corners are typical (tt, 3.3 V, 25 C), slow_cold (ss, 2.7 V, 0 C,
resistors and capacitors wcs) and fast_hot (ff, 3.6 V, 50 C, resistors and
capacitors bcs). fast_hot lies above 35 C ambient, so it reads in low gain
wherever the mode matters.

Pedestal before and after trim
------------------------------

The pedestal is the shuttered output less mid-scale. Before trim it is set
by the mismatch of each pixel to its blind element. After the 25 C trim what
remains is the drift of the trimmed pair with supply and temperature.

Transistor samples. The pedestal bench (``python3 -m dawnreadout.pedestal``)
trims a pair at +3 % and a pair at -3 % bolometer mismatch in each of six
device mismatch samples at 25 C and 3.3 V, then reads each at 2.7 and 3.6 V,
0 and 50 C. Every line starts from its own checked operating point in the
read phase and goes through the rise of row_en, as a line in use does. In
the CI run at commit f5ff4bb (typical, every cell extracted) the trim codes
were 3 to 7 for +3 % and 21 to 25 for -3 %. The pedestal before trim was
-329 to +235 mV and after trim -19.54 to +17.32 mV, the worst being
sample 6. The pedestal row of the table gives the current run,
and the trim_corners row the same trim read at each corner's own supply and
temperature.

Model population. The model bench (``python3 -m dawnreadout.model_bench``)
builds the channel's model from block runs at its corner and trims 1000 pairs
(fixed seed) with the production procedure below. Each pair has a
bolometer-to-reference mismatch drawn uniformly within +-3 %, R0 at -20 % and
injection device spreads drawn with the covariance of six mismatch samples of
the injection block. The pairs are trimmed at 25 C and 3.3 V with the shutter
closed and then read at 2.7 and 3.6 V, 0 and 50 C.

The model bench at typical in the CI run at commit f5ff4bb (every cell
extracted in its block runs) gave the figures below. The search took five
frames for most pairs and six for a pair still negative at code 1, and the
trim codes spread from 1 to 27. In 23 of the 1000 pairs a trim slice weighs
less than the slices below it. The search ends on the best of all 32 codes
for every pair at slow_cold and for all but two at typical and fast_hot,
0.12 code from it (the trim_error row). Without device mismatch the smallest
step between adjacent codes is 1.0002, 1.0000 and 1.0032 units at typical,
slow_cold and fast_hot (the trim_monotonic row); over the six mismatch
seeds it is 0.42, 0.37 and 0.47 units, from code 15 to 16. The trim_population row of the table gives the
worst trimmed pedestal at each corner.

.. list-table:: Model population of 1000 pairs, typical process (mV)
   :header-rows: 1

   * - Condition
     - Mean
     - Sigma
     - Worst magnitude
   * - before trim, code 16, 3.3 V, 25 C
     - -58.53
     - 137.15
     - 376.18
   * - after trim, 3.3 V, 25 C
     -
     - 7.73
     - 25.06
   * - after trim, 2.7 V, 0 C
     - +4.79
     - 1.76
     -
   * - after trim, 2.7 V, 50 C
     - +9.18
     - 6.77
     -
   * - after trim, 3.6 V, 0 C
     - +0.25
     - 1.76
     -
   * - after trim, 3.6 V, 50 C
     - -12.69
     - 6.78
     -
   * - after trim, the four conditions above together
     -
     - 9.56
     - 30.89

.. figure:: pedestal_histogram.png
   :width: 80 %

   Pedestal of the model population before trim (code 16, 3.3 V, 25 C) and
   after trim at 2.7 and 3.6 V, 0 and 50 C (model bench at typical, ``make
   datasheet-plots``).

Production trim
---------------

The trim runs at 25 C and 3.3 V with the shutter closed, over the whole
array at once.

#. Gain. With test_en high, test charges of +0.5 and -0.5 pC are drawn
   through the test input at gain code 3 in high gain, which moves the
   output 0.25 V either side of mid-scale. The gain follows 1/Cint, so the
   code whose Cint brings the measured gain nearest to 0.5 V/pC is set. It
   serves the low-gain mode too.
#. Ratio trim. Every pair starts at code 16 and takes one step of a binary
   search per frame. The sign of its shuttered pedestal sets the bit under
   test: a higher code drives more blind current and lowers the output, so a
   positive pedestal keeps the bit. The blind bank runs as in use throughout,
   so each blind element keeps the heating of its own duty. A search that
   held one element for all its lines would heat it and bias its code by
   about one step.
#. After the five bits the nearer of the two bracketing codes is kept. Both
   were measured during the search, so the trim takes five frames in all
   (six for a pair still negative at code 1, which then reads code 0).

The array stores one code per pixel and presents it on trim[4:0] while
code_next is high in the line before. A trim code may change only while
row_en is low, when MB is switched off.

Power-up
--------

The startup bench (``benches/startup.sp``, bias_gen with the CTIA, the S/H
and the injection input as loads, 10 us supply ramp, all three cells
extracted, no device mismatch) gave the following times from the start of
the ramp in the CI run at commit f5ff4bb.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias within 1 %
     - vcm within 1 mV
     - Fast settle released
   * - typical
     - 64.0 us
     - 401 us
     - 1112 us
   * - slow_cold
     - 82.8 us
     - 490 us
     - 998 us
   * - fast_hot
     - 51.3 us
     - 299 us
     - 1063 us

At the four crossings of the ranges (``make crossings``, schematic) the
release came 0.75 to 1.35 ms after the ramp, the latest at ss, 3.6 V, 0 C,
every time after vcm had settled. A line read before vcm has settled is not
valid, so the first line to be used must start at least 1.35 ms after the
supply ramp. A wider set with mismatch seeds (0.56 to 1.27 ms) was run on
the former MIM timer capacitor and not again.

Area
----

Every leaf cell is drawn, 139.0 um wide at most, within the 140 um pitch of
a column pair. The areas are those of the drawn cells (signoff's
CELL.area_um2); the cells are not yet assembled into one macro.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - injection_core
     - 139.0 x 199.6
     - 27,745
   * - ctia
     - 139.0 x 220.7
     - 30,679
   * - bias_gen
     - 139.0 x 653.2
     - 90,791
   * - injection_bias
     - 139.0 x 513.6
     - 71,386
   * - sample_hold
     - 95.8 x 37.7
     - 3,608
   * - level_shifter
     - 10.0 x 20.1
     - 201 each, 13 in a channel
   * - all cells
     -
     - 226,800

Filter and decoupling capacitors are hv MOS capacitors. A channel holds
9,857.5 um2 of MIM (Cint, Crange, Cc and Ch, 18 devices, none larger than
51.59 um square), so 17 channels fit the 174,800 um2 of MIM that the kit's
deck recommends for one layout (MIM.gR).

.. image:: layout_injection_core.png
   :width: 30 %

.. image:: layout_ctia.png
   :width: 30 %

.. image:: layout_sample_hold.png
   :width: 30 %

.. image:: layout_bias_gen.png
   :width: 20 %

.. image:: layout_injection_bias.png
   :width: 20 %

.. image:: layout_level_shifter.png
   :width: 8 %

Supply above the hv gate rating
-------------------------------

The analog supply runs from 2.7 to 3.6 V. The kit's process specification
gives 3.3 V as the maximum gate voltage of the hv devices at 27 C,
conditioned on their drawn lengths. Every device whose gate can see the whole
supply (the level shifters' cross-coupled PMOS, every vdd-domain inverter and
the switches driven from vdd levels) is drawn at 0.6 um (NMOS) and 0.5 um
(PMOS), the lengths that statement is conditioned on. Operation above 3.3 V
is an overstress of these gates. It is stated here, and no bench checks it
(design review).

Curves
------

The model's curves come from the parameters of block runs at the corner (the
model bench), not from a fit to the whole channel. The curves below were made
by ``make datasheet-plots`` at commit f5ff4bb, every cell extracted. The model bench holds the
model against the whole channel in the model_agreement row.

.. figure:: output_vs_scene.png
   :width: 80 %

   Output against scene temperature at 25 C ambient, high and low gain
   (model, ``make datasheet-plots``).

.. figure:: netd_vs_ambient.png
   :width: 80 %

   NETD against ambient, 0 to 50 C at 3.3 V, tt, low gain above 35 C (netd
   bench from .noise, ``make datasheet-plots``).

.. figure:: inl.png
   :width: 80 %

   INL over and beyond the output span (model, ``make datasheet-plots``).

The pedestal histogram is under `Pedestal before and after trim`_, and the
plots of the drawn cells under Area (``make layout-plots``).

Schematics
----------

One figure per leaf cell, made by ``make schematic-plots``.

.. figure:: schematic_bias_gen.png
   :width: 90 %

   bias_gen

.. figure:: schematic_injection_core.png
   :width: 90 %

   injection_core

.. figure:: schematic_injection_bias.png
   :width: 90 %

   injection_bias

.. figure:: schematic_ctia.png
   :width: 90 %

   ctia

.. figure:: schematic_sample_hold.png
   :width: 90 %

   sample_hold

.. figure:: schematic_level_shifter.png
   :width: 90 %

   level_shifter

Known limits
------------

- The current noise at x misses its goal of 1.5 times the two bolometers'
  Johnson noise. The worst ratio falls at 100 Hz at every corner
  (current_noise_ratio row). The flicker of MA's fixed slice and the
  partition noise of the ratio trim set the floor, and the goal is out of
  reach after three recorded attempts (design notes). NETD meets its limit
  at every corner.
- The start of every line kicks the gate of MB through its overlap
  capacitance, and the gate filter returns it within the integration. It
  puts 47 to 49 fC on x at 3.3 V and 25 C and up to 195 fC at 3.6 V and
  50 C (pedestal bench of the CI run at commit f5ff4bb). Every transistor
  figure includes it, because every line goes through the rise of row_en,
  and the 25 C trim absorbs its 25 C part. The model carries it as a
  measured line-start charge that scales with the blind current, which
  holds at typical and slow_cold; at fast_hot the charge grows more slowly
  than the current and the model reads up to 3.7 mV low (model_agreement).
- The six cells are drawn and extracted but not yet assembled into one
  macro, so the wiring between them (x, vc, vcm, out and test) is an
  estimate in every channel bench.
- The S/H droop at fast_hot is gate-induced drain leakage in the PMOS
  sample switch: 0.352 mV over a line on the extracted cell and 0.955 mV on
  the schematic, whose model takes a longer gate overlap (design notes).
