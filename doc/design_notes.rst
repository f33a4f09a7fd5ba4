Design notes
============

These notes keep every design failure met while the first cut of the channel
was built, with its cause and fix, and each recorded attempt at a row that is
still missed. Figures name the deck or bench that made them. Unless a line
says otherwise they come from the schematic (xschem netlists with the kit's
junction areas and the estimated wire loads of ``spice/channel.spice``), at
the corner named, without device mismatch.

bias_gen
--------

- **Bias current spread of -31 % / +54 %.** The beta multiplier's source
  resistor was rhigh, which moves about 25 % with process and -0.23 %/K.
  We changed it to rppd, which gives -16 % / +20 % (block decks at the three
  corners). The price is a wider spread of VBOL (0.88 / 0.80 / 0.68 V over
  slow_cold / typical / fast_hot), which vcm tracks.
- **vcm noise of 264 uV rms.** A single 80 x 80 um decoupling capacitor left
  the flicker noise of the weak-inversion mirror and the core device on vcm,
  and vcm reaches the held output at unity gain. Source degeneration, a
  larger core device with K = 8, and a second RC pole (about 8.4 Mohm of
  rhigh into a 200 x 200 um cap_cmim) bring it to 42 uV at typical (.noise
  from 1 Hz to 100 MHz). The cost is a vcm settling time of about 3.3 ms
  after power-up.

injection
---------

- **ib_inj pin 1.41 V below vdd.** Stacked PMOS diodes with their n-wells at
  vdd were too tall for the bias_gen sink. The PMOS cascodes now sit in their
  own n-wells, which brought the pin to vdd - 1.08 V.
- **DAC LSB of 2.88 mV against 2.5 mV.** Unit devices of 30 um length
  carried too much current. 34.5 um gives 2.49 mV.
- **Current noise at x of 4740 uV (300 mK at typical).** The netd bench
  showed a 1/f current noise at x of 1.5e-11 A/rtHz at 1 Hz, against
  6.4e-14 A/rtHz from the two bolometers. A .noise ranking put the flicker
  noise of the matched PMOS replica pair and of the NMOS mirror that sinks the
  PMOS replica's current on top: each moves one side's VBOL alone, so the
  subtraction does not cancel it. Every such mirror device now has 0.4 to
  0.5 V of rhigh source degeneration, and the NMOS mirror has eight times the
  gate area. The DAC units got their own degenerated reference. The current
  term fell to 605 uV and netd to 39.9 mK at typical (netd bench). The
  bias_gen devices now lead the ranking, reaching x through the 1.1 %
  mismatch of the two sides' transfers from ib_inj.

- **Column bus floating up during the read.** With the row switch open,
  MA keeps conducting from x until the 2 pF bus has risen to about 0.91 V,
  where MA cuts off. We first read the scene bench's bad span as this bus
  transient and added a keeper (60 DAC units, about 100 nA, switched onto
  the column while row_en is low). It did not move the scene figures, because
  at 25 C the bus settles within the five reset cycles, and its switching
  kicked the DAC reference so hard that the inl bench lost its transient at
  ff, 0 C, 2.7 V ("timestep too small" at the fall of row_en). The keeper
  was removed. At 0 C, where the bus settles with 72 us, the 10 to 33 mV of
  pedestal estimated in the design review still applies.
- **Blind node recovering through the integration.** The blind enable
  switch opened MB's drain during the read, so MB carried no current and
  the blind node rose to about 3.1 V. At the next line MB discharged the
  node's capacitance (MB alone is 440 um wide) and the node then recovered
  through the blind bolometer over tens of microseconds, well into the
  integration. On the scene bench the 35 C line read -8 mV and the span
  from 30 to 40 C was 21 mV (typical). With the dump below, the same bench
  gives +52, +134 and +217 mV for the 30, 35 and 40 C scenes.
  MB's current is now dumped to vss by MDUMP while row_en is low, so the
  blind node stays at its operating point; the selected blind element
  therefore carries current for its whole line, a duty of 1/64 instead of
  0.54/64, which the bench model now uses.

ctia
----

- **No operating point with code 0 and sample low.** The far plates of the
  unused Cint segments floated. One NMOS per segment (gate gainN_b) now parks
  an unused segment on x, so it holds no charge and has a DC path.
- **Phase margin of 67 to 69 degrees.** The nulling resistor (about 16 kohm)
  left the Miller zero too close to the right half plane. Doubling it to
  31 kohm gives 73.6 to 76.0 degrees over the corners and codes, with the S/H
  sampling (block decks with stand-ins for bias_gen and injection).
- **C0 rescaled from 1.8 to 2.0 pF.** The follower's gain is 0.999, not the
  0.9 that the first sizing assumed, so 0.5 V/pC needs Cint = 2.0 pF at the
  centre of the trim. The gain bench gives 0.5075 V/pC at code 3 at typical.

Low-gain mode
~~~~~~~~~~~~~

With range high, Crange is switched in parallel with Cint. Crange is three
copies of the Cint array (each a 0.895 C0 base and segments of 0.03, 0.06
and 0.12 C0, drawn as separate instances for the common-centroid layout), so
the integration capacitance is four times Cint on every gain code and the
code set in high gain trims the low-gain mode too. The three bases share a
far-plate node rb, which a transmission gate (MRN, MRP) joins to vc. The
three copies' segments of each weight share a node rsN, which a second
transmission gate on gainN joins to rb, so a segment reaches vc only when
both its code bit and range are high. With range low, MRX parks rb on x,
and an unused segment is parked on x by MRGXN, so every Crange plate has a
DC path and holds no charge at t = 0.

The gain bench (``signoff sim signoff/dawnreadout.toml gain``) gives, after
the 25 C trim:

============  ====  ================  ================  =====
Corner        Code  High gain (V/pC)  Low gain (V/pC)   Ratio
============  ====  ================  ================  =====
typical       3     0.50747           0.12689           3.999
fast_hot      7     0.50212           0.12558           3.998
slow_cold     0     no figure         no figure
============  ====  ================  ================  =====

At slow_cold the trim itself ran (0.4615 V/pC at code 3, 0.5078 V/pC at
code 0, both at 25 C and 3.3 V), but the lines at 2.7 V and 0 C found no
operating point (see below).

- **Amplifier noise of 159 uV at slow_cold (36.3 mK).** A .noise breakdown
  of the netd bench's amplifier half (scratch deck, same start) put 115 uV
  on the CTIA: the input pair and its 2/2 um mirror load (about 50 uV each
  device, a third of the mirror's from flicker), the reference current of
  bias_gen and MREF reaching vc through the 8 times larger MLOAD2 (38 and
  27 uV), and the white noise of a loop that crossed 0 dB at 1.1 MHz. The
  rest is not the CTIA: 99 uV from the S/H follower, its current source and
  bias_gen's ib_sh sink, and 35 uV from vcm. We raised CC from 1 to 4 pF,
  which moves the crossing to about 380 kHz, put a 1 Mohm rhigh and 1 pF
  filter between MREF and the gates of MTAIL and MLOAD2, lengthened the
  mirror to 4/16 um, and widened the input pair to 80/2 um (eight fingers).
  The CTIA's share fell to 61 uV and the netd bench's noise_amplifier to
  126.2 uV (28.7 mK), netd to 92.5 mK (``signoff sim ... netd --corner
  slow_cold``). The CTIA still draws 5.5 uA (its operating point alone at typical).
- **Output-node floor.** What is left (RZ 28 uV, MOUT 20 uV, MLOAD2 17 uV)
  is the kT/C of vc with its 2 pF load, which a lower crossing does not
  reduce. A 6 pF CC gave 57 uV and removing RZ gave 65 uV (peaking), so
  neither was kept.
- **No operating point for the whole channel at slow_cold.** With the
  pseudo-transient start gone, the loop bench at slow_cold finds no DC
  solution by gmin or source stepping (singular matrix in the injection
  cell's DAC reference, xinj.rqd_4), and ngspice's own transient fallback
  returns vcm at 5 mV, with bias_gen off. The loop bench now refuses an
  operating point whose vcm is outside 0.5 to 1.6 V or whose x is more than
  20 mV from vcm, so that run gives no figure. The tester lines at 2.7 V and
  0 C (gain at slow_cold, inl at fast_hot and slow_cold) fail the same way,
  with the previous CTIA as well. Hints on bias_gen's internal nodes made
  the loop bench converge (84.4 degrees), but they are not kept, because
  bias_gen and the injection are being reworked.

Loop
~~~~

``benches/loop.sp`` (the channel's cells, S/H sampling) and
``benches/ctia_loop.sp`` (the CTIA alone, with 0.36 pF on x and 2.12 pF on
vc) both start from a plain DC operating point, with a bench-only 1 kH
inductor across Cint, and print the worse of the two modes as
phase_margin_deg. Phase margin in degrees, high / low gain, code 3:

============  ===================  ===================
Corner        loop.sp              ctia_loop.sp
============  ===================  ===================
typical       87.9 / 83.6          88.2 / 84.0
slow_cold     no figure            90.9 / 87.4
fast_hot      87.4 / 82.4          85.7 / 80.7
============  ===================  ===================

The crossing is 360 to 490 kHz. ctia_loop.sp at codes 0 and 7 gives 80.5 to
91.3 degrees, with reset closed 78.5 to 85.7 degrees and with the hold
capacitor removed 86.5 to 95.6 degrees (scratch copies of the deck, three
corners). With CC removed (the planted fault) loop.sp gives -20.6 degrees at
typical and -22.3 at fast_hot, and ctia_loop.sp -28.9 to -28.7 degrees.

level_shifter and sequencer
---------------------------

- **Sequencer outputs unknown until the first clock edge.** d_cosim starts
  its outputs at zero and Icarus only applies the asynchronous reset when the
  simulation starts to move. Benches hold rst_n low across at least one
  rising clock edge.
- **Level shifter strength ratio.** The cross-coupled PMOS are 13 times
  weaker in W/L than the pull-downs; at W/L = 2 (four times stronger) the
  shifter still flips at ss, 0 C, 1.08 V but takes 3.5 us, and at W/L = 3 it
  fails.

Channel benches
---------------

- **No DC operating point for the whole channel.** gmin and source stepping
  fail on the whole channel at several corners, and ngspice's fallback, a
  10 us pseudo-transient, leaves bias_gen's vcm filter (3.3 ms) unsettled and
  in some runs leaves bias_gen off (vcm about 1 mV). Three fixes were needed:

  - bias_gen's start-up relied on leakage to hold its sense node low, so
    the zero-current state was a valid DC solution. An always-on pull-down
    (three 0.3/300 um NMOS in series, gates at vdd, 66 nA at slow_cold) and
    a stronger sense copy (MSU1 4/2 um) now make that state impossible.
  - The netd and loop benches take their operating point from a 20 ms
    pseudo-transient from rest (``optran 0 0 0 50u 20m 0``). The loop
    bench's DC inductor went from 1 GH to 1 kH so that it settles within it;
    its resonance with Cint moved to 3.6 kHz, far below the 1 MHz crossing.
    At slow_cold the netd bench went from no figure to 95.1 mK.
  - The tester tries ngspice's default first, then two 20 ms
    pseudo-transients, and refuses a line whose vcm is not between 0.5 and
    1.6 V at its start. The gain and inl benches became tester routines for
    that reason.
  - In the scene bench the sequencer's outputs are zero at the operating
    point (reset open, row_en and sample low), which leaves the summing
    node, the CTIA output, the column, MB's drain and the hold node with no
    DC path; they get starting values with ``.ic``.

- **Test input floating in the netd bench.** With test_en low the test pin
  had only a capacitor, and gmin stepping failed. The bench's test source now
  has a 100 kohm source resistance, noiseless because the switch is open.
- **Bolometers disconnected in the gain bench.** Turning row_en off to keep
  only the test charge left the column and MB's drain floating, and the
  operating point failed. The bolometers now stay biased as in any line;
  their pedestal is the same for both charges and drops out.

- **Operating point lost to a floating hold node.** With sample low the S/H
  hold node has no DC path, gmin and source stepping fail, and ngspice falls
  back to a transient operating point in which bias_gen stays in its
  zero-current state (vcm about 3 mV). The benches that start with sample low
  now give the hold node a starting value with ``.ic``.
- **Bolometer Johnson noise missing from .noise.** ngspice drops the noise of
  a resistor whose value is an expression of temper. The bench model now
  makes 4kT/R0 in a fixed resistor and scales it by sqrt(R0/R(T)) in a
  controlled copy; at 50 C it gives 8.90e-14 A/rtHz, the value of 4kT/R for
  2.25 Mohm.

Source tracking
---------------

``make tracking`` runs the two common-gate devices with their replicas alone
at tt, 3.3 V and 50 C, forcing 125 and 480 nA through each source. The NMOS
source moves by -37.68 mV and the PMOS source by -37.95 mV, a tracking error
of 0.265 mV, or 0.033 % of the bolometer current at 0.8 V. The plan relies on
this term staying well inside the 0.14 % of the pedestal budget.

CPU time
--------

- One 41 us stretch (20 clock cycles) of the sequencer, its buffers and the
  twelve level shifters took 2980 timepoints. The clock's kit input buffer
  alone accounted for 1770 of them (about 90 per cycle); without it the
  sequencer and bridges took 855. The clock now enters the bridge from its
  1 kohm source resistance and a 10 fF pin load.
- One whole-channel line with the sequencer in the loop costs about 110 s:
  the scene bench (four lines, 985 us, 0.5 us maximum step) took 7 min
  13 s at typical, with seven other simulations sharing the 8 cores.
- A tester line (150 us, bench sources through kit buffers, no clock)
  costs 12 to 15 s when ngspice's default operating point holds, and up to
  about 70 s when the pseudo-transient fallbacks are needed.
- The whole of ``.ci/run`` took 16 min 11 s on 8 cores (99 min of CPU).
  The six pedestal samples, which run in parallel and spend most of their
  time in the operating-point fallbacks of the lines at 0 and 50 C, take
  most of it; the scene bench takes about 7 min, the three inl runs 2 to
  3 min each, and the netd, loop and gain runs under 2 min each.

Recorded attempts at missed rows
--------------------------------

pedestal (after the 25 C trim, +-250 mV over 2.7 to 3.6 V and 0 to 50 C, six
mismatch samples, R0 at -20 %, bolometers mismatched by +3 % and -3 %):

1. Tester with ngspice's default operating point, before the bus keeper
   and the blind dump (``signoff sim ... pedestal --corner typical``).
   Sample 1 completed: trim codes 6 (+3 %) and 25 (-3 %), pedestal before
   trim -257 and +212 mV, after trim -9 and -11 mV at 25 C, and at the
   other conditions -1 to -48 mV (+3 %) and +12 to -264 mV (-3 %), worst
   -264 mV at 3.6 V, 50 C. The other five samples lost their operating
   point at one of the conditions and gave no figure.
2. The same with the operating-point fallbacks of the tester. All six
   samples trimmed at 25 C (codes 5 to 7 and 24 to 26, trimmed pedestal
   within +-11 mV), but most lines at 0 and 50 C after a temperature change
   in the session still found no operating point with device mismatch; the
   few that ran gave +2 to +16 mV at 2.7 V, 0 C and -190 mV at 2.7 V, 50 C
   (sample 3, -3 %).
3. After the blind dump (MB's current steered to vss during the read), in
   the whole run of ``.ci/run``: sample 1 completed every condition with a
   worst pedestal of -199 mV (3.6 V, 50 C, -3 %) and trim codes 6 and 24.
   The other five samples trimmed at 25 C (codes 5 to 7 and 24 to 26,
   trimmed pedestal within +-12 mV) but lost the operating point at one or
   more conditions; the conditions that ran gave -1 to -247 mV and one
   +103 mV (sample 3, +3 %, 2.7 V, 50 C). The row stays open because five of
   its six samples give no figure, not because a measured figure misses.
4. With five operating-point settings tried in turn (the whole run of
   ``.ci/run`` whose figures the README gives): every sample trimmed at
   25 C (codes 5 to 7 and 24 to 26, pedestal before trim -279 to +245 mV),
   but no sample completed all eight conditions. Lines that held gave 0 to
   +17 mV at 0 C and -248 mV at 3.6 V, 50 C (sample 2, -3 %). Lines that
   needed the pseudo-transient fallbacks scatter (-186 mV at 3.6 V, 0 C and
   +164 mV at 2.7 V, 50 C, where the other samples read under 20 mV and
   about -60 to -110 mV), so they are not trusted. The next step is in the
   operating point itself: a start-up and a vcm filter that let ngspice's
   own stepping converge at 0 and 50 C with mismatch, instead of more
   fallbacks.
