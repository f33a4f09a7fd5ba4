Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only
the specification and the plan and were asked to break it with worked cases.
A second reading of the plan added the four cases at the end of the table.
Each finding below names its failing case, how serious it is, what was done,
and the run or test that covers it now. A line that says "open" is also a row
of ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 24 10 36 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Gain window equals the MIM spread: slow_cold with cap_wcs gives
       0.450 V/pC and fast_hot with cap_bcs 0.550 V/pC before any other loss.
     - serious
     - Cint = C0 (0.895 + 0.03 code) with three binary cap_cmim segments and a
       test input for two known charges. C0 = 2.00 pF because the follower's
       gain is 0.999.
     - ``gain`` bench at every corner: the production routine picks the code at
       25 C and 3.3 V, then the gain is measured at the corner
   * - One blind bolometer pulsed every line runs 0.43 K hot at 25 C and 1.9 K
       at 50 C, a pedestal beyond -1 V.
     - serious
     - A bank of 64 blind elements selected in turn; every bench starts each
       thermal node at the mean heating of its own duty (0.54/64 blind,
       0.54/240 active).
     - bolometer bench model; ``scene`` and ``pedestal`` benches
   * - Equal gm/ID pushes MA towards moderate inversion and leaves 0.7 to
       1.06% of tracking error at 50 C.
     - serious
     - MA, MB and replicas in weak inversion at equal inversion coefficient,
       bulks at the rails.
     - ``make tracking``: 0.27 mV (0.033%) between 125 and 480 nA at 50 C
   * - MB's DIBL and uncascoded replica sources give 1.0% (286 mV) of pedestal
       at 2.7 V, 50 C, R0 at -20%.
     - serious
     - MB at L = 2 um (0.22 mV of DIBL over its swing), cascoded replica
       current pair.
     - ``pedestal`` bench at 2.7 and 3.6 V
   * - A +-32 mV trim leaves 6 mV for every other offset and a plain sign
       search leaves a whole step.
     - serious
     - A final comparison of the two bracketing codes. The voltage trim of
       the first channel (2.5 mV LSB) was later replaced by a ratio trim of
       0.3125 % a step, -5 % to +4.7 % (second review).
     - ``tests/test_trim.py``; ``pedestal`` bench
   * - netd and loop have no valid operating point with the reset open.
     - serious
     - Static control sources; netd takes the current noise at x with x held
       and the CTIA left out, weighted by T sinc^2; loop breaks the loop at
       the amplifier's gate with a 1 kH bench inductor across Cint.
     - ``netd`` and ``loop`` benches, ``tests/test_noise.py``
   * - A 35 C scene at fast_hot sits about 0.8 V below mid-scale.
     - serious
     - A low-gain mode for ambients above 35 C (see the second review). The
       netd bench prints where the scenes land and fails when one leaves the
       output window.
     - ``netd`` bench at fast_hot
   * - 3.6 V across hv gates, above the 3.3 V rating at 27 C.
     - serious
     - Every device whose gate sees the whole supply is drawn at L >= 0.6 um
       (NMOS) and 0.5 um (PMOS); the datasheet is to state the overstress.
     - netlist reading of the five cells
   * - ref_read must be registered at cycle 0 and a reference line must not
       sample in cycles 67 to 69.
     - minor
     - As built in ``rtl/sequencer.sv``.
     - ``scene`` bench and the ``sequencer`` bench (ref_read lines against
       its reference model)
   * - The follower's top at ss, 0 C leaves less than 0.3 V for its source.
     - minor
     - The follower shifts by 0.70 V at slow_cold, so at vc = 1.63 V it
       leaves 0.37 V.
     - ``inl`` bench at 2.7 V, 0 C
   * - A level shifter at ss, 0 C, vlogic 1.08 V may not flip.
     - minor
     - Cross-coupled PMOS 13 times weaker in W/L than the pull-downs; flips in
       1.75 ns at ss, 0 C, 1.08 V, 3.6 V.
     - every transient bench at slow_cold
   * - Rotating the blind bank modulo 64 over 240 lines changes each pixel's
       reference from frame to frame, so no trim code stays valid.
     - serious
     - frame_start restarts blind_sel, so a row meets the same element every
       frame, and each pair keeps its own code, which the array presents
       while code_next is high in the line before. Reference and tester
       lines advance blind_sel like pixel lines, so with up to 16 of them in
       a frame of 240 pixel lines no element serves more than four lines.
     - ``sequencer`` bench (blind_sel, frame_start, code_next), ``pairs``
       bench with unequal pairs
   * - Sample falls and reset rises on one clock edge, so the held value
       depends on a race through two level shifters.
     - serious
     - sample falls at cycle 70, ctia_rst rises and row_en falls at 71; on a
       reference line sample ends one cycle before ctia_rst falls. The tester
       lines follow the same order.
     - ``scene`` bench and the ``sequencer`` bench, which judges both edge
       orders on the edge times
   * - NETD passes at 50 C on a scene that drives the channel out of range.
     - serious
     - The netd bench fails when a scene leaves the window, and runs each
       corner in the gain mode of its ambient.
     - ``netd`` bench at fast_hot
   * - VCM noise reaches the held output at unity gain and was left out of
       NETD.
     - serious
     - vcm gets a two-pole filter (35.7 uV rms at typical, netd bench); netd runs .noise
       with bias_gen connected and adds amplifier, vcm and follower noise at
       the output.
     - ``netd`` bench (``noise_amplifier_uv``, ``noise_vcm_uv``)

Second review
-------------

The first channel was read as built (its netlists, every bench, the CI logs
and the NETD spectra), its failing pedestal bench was diagnosed, and the plan
was amended. A reader with no part in the amendments then worked cases
through the amended plan. The table keeps the nine findings of that review.

.. list-table::
   :header-rows: 1
   :widths: 24 10 36 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The pedestal bench trusted starts it had not set: after a failed DC
       solve the tester fell back on ramped pseudo-transients, whose ramp
       stays in force in libngspice until ``reset``, so later lines started
       with the supplies at zero (+103 mV where a clean start gives -46 mV).
     - serious
     - Every tester line begins with ``reset``, solves its own DC operating
       point with ngspice's pseudo-transient fallback switched off, and is
       refused unless the supplies, the bias current (read as the drain
       current of bias_gen's core device), the thermal nodes and the hold
       node start as set. The plain decks check the same start before they
       print a figure. The bolometer model clamps its temperature. The DAC
       reference branch that gave the one real singular matrix is gone.
     - ``tests/test_tester.py`` (a good start, each bad start, garbled and
       missing vectors); every tester and deck bench
   * - The pedestal misses at 50 C: -251 mV at 3.6 V with the bolometers at
       -3 %, because the untrimmed pedestal drifts from -30 mV at 25 C to
       -252 mV at 50 C and the voltage trim over-corrects a 3 % mismatch.
     - serious
     - The drift was decomposed term by term (design notes): the trim DAC's
       reference gave -116 mV and the blind element's heating -41 mV. The DAC
       is replaced by a ratio trim of MB's current, the blind element
       conducts only while row_en is high, and the blind node and the column
       are precharged from their replicas during the read.
     - ``pedestal`` (six samples), ``trim`` and ``pairs`` benches
   * - NETD at 50 C ambient has no reading: a 35 C scene lands 685 mV below
       mid-scale at fast_hot.
     - serious
     - A low-gain mode (range input, Crange of three copies of the trimmed
       Cint array) for ambients above 35 C. The netd and contrast benches run
       each corner in the mode of its ambient and print it; netd also prints
       where 30 and 40 C scenes land with R0 at -20 % and +20 % and fails if
       one leaves the window.
     - ``netd`` and ``contrast`` at fast_hot; ``gain_low`` row; ``loop`` in
       both modes
   * - NETD at slow_cold had 5 % of margin (95.1 mK), 87 mK of it the current
       noise of the CG gate biases through their 5.4 pF decoupling.
     - serious
     - The CG gates are filtered by rhigh into 20 pF, the replica pair's gate
       line by 19 Mohm into 9.6 pF, MA's slice and its replica are 2 um long,
       and the CTIA's input pair is 80/2 um. The goal of 1.5 times the
       bolometers' Johnson noise at x from 100 Hz to 8 kHz is missed at
       100 Hz at every corner and is held out of reach after three recorded
       attempts: the flicker of MA's fixed slice and the ratio trim's
       partition noise set the floor (design notes).
     - ``netd`` at every corner; the project's ``current_noise_ratio`` row
   * - A per-pair code cannot settle through a filtered gate in the read
       phase.
     - serious
     - The code acts on the drain side (the ratio trim), and no code or mode
       change passes through a filter.
     - ``pairs`` bench at every corner
   * - A ratio trim by slices of MB alone can only subtract.
     - serious
     - A fixed 15-unit slice of MA goes to the same dump node, so code 16
       balances equal bolometers with both nodes at VBOL.
     - trim codes of the ``pedestal`` and ``trim`` benches
   * - Trimming with the bank held heats the held element by about one code
       step.
     - serious
     - No hold: the production routine takes one step of the search per
       frame for every pair with the bank running. The benches start each
       element at the heating of its own duty.
     - the production procedure in the datasheet and the model's population
       run (``trim_population``), which trims 1000 pairs in lockstep with the
       production routine's own code
   * - A regulated CG gate winds up while row_en is low and cannot recover in
       five reset cycles at 0 C.
     - serious, if chosen
     - Not built: the ratio trim is used instead.
     - none needed
   * - The low-gain mode could leave +-10 %: an untrimmed 3 C0 reads +8.3 %
       at cap_bcs.
     - moderate
     - Crange is three copies of the trimmed Cint array on the same gain
       code.
     - ``gain_low`` row at every corner


Third review
------------

The model, the production trim over a population, the sequencer's bench and
flow and the datasheet were read against the plan as they were built. The
table keeps what that reading and the first runs found.

.. list-table::
   :header-rows: 1
   :widths: 24 10 36 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A model checked against tester lines, which start from their operating
       point with row_en high, misses the charge that each line's start puts
       on x in continuous operation (28 mV at typical against the whole
       channel).
     - serious
     - The injection block is run on two lines of the sequencer's timing and
       the model adds the measured line-start charge to every continuous
       line (0.16 % FS left at typical).
     - ``model_agreement`` at every corner, against five lines of the whole
       channel with the sequencer in the loop
   * - A parameter fitted to the channel result would make the model agree
       by construction.
     - serious
     - Every parameter comes from a block run at the same corner; the
       channel run goes on in its own ngspice and feeds nothing.
     - ``dawnreadout/model_bench.py``; unit tests with known answers
   * - A binary search cannot trim a ratio whose code map is not monotonic
       (MB's 16-unit slice at half weight leaves code 16 seven units below
       code 15), and a pedestal row over a +-3 % population does not see
       it, because the search still lands within three units (31 to 54 mV
       with the fault, against 250 mV).
     - serious
     - The project row trim_monotonic holds the smallest step between
       adjacent codes of the model's slice weights at each corner to half a
       unit. Pairs made non-monotonic by device mismatch are counted and
       trimmed.
     - ``trim_monotonic`` (``slices`` bench); planted fault
       ``slice16_half_weight``
   * - The production search run one pair at a time with a held blind
       element is not the routine that the array runs.
     - serious
     - ``trim.steps`` is the search as a generator, one measurement a step;
       the transistor benches drive it through ``trim.search`` and the
       population drives every pair one step a frame.
     - unit tests (lockstep against one pair at a time); ``trim`` and
       ``trim_population``
   * - The array had no signal telling it when a pair's code may change.
     - serious
     - code_next, registered, high in cycles 72 to 128 of every line; the
       model bench changes its codes inside that window and refuses a run
       whose change falls outside it.
     - ``sequencer`` bench; model bench
   * - A reset test that starts from a reset edge cannot see outputs left
       unknown at power-up.
     - moderate
     - A second copy of the design holds rst_n low from time zero, with no
       edge.
     - ``sequencer_reset``
   * - Clock uncertainty applied to hold as well as setup made the flow insert
       70 hold buffers (55 % more area).
     - minor
     - Hold uncertainty 0.1 ns; three buffers remain.
     - ``hold_slack`` (0.09 ns at the fast corner)
   * - The integration counter ending one cycle early shortens the
       integration by 2 us (1.5 %), which the gain trim would absorb, so no
       analog row can be relied on to see it.
     - serious
     - The sequencer bench compares every output on every cycle with an
       independent reference model.
     - planted fault ``sequencer_counter_early``


Fourth review
-------------

The channel with its core drawn was read again as built, every bench
against what the array and the logic would do in silicon, and run again from
a fresh clone. Its six findings, and the held reset and the MIM area found
with the plan for the macro and standby, are below. The gate filters' pole stays a recorded limit of the
current-noise goal, not a repair.

.. list-table::
   :header-rows: 1
   :widths: 24 10 36 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The blind port carries one element and its select switch, while the
       array hangs 64 select switches and the bank's wire on it; the
       column's 2 pF was an estimate.
     - moderate
     - ``benches/lib/array_loads.spice``: the switches of the rows not read
       as the kit's devices, off, and the wire from the kit's extraction
       rules, with the arithmetic. The column is 2.79 pF and the bank
       0.94 pF at typical. Every bench that loads the column loads the
       blind port.
     - ``loads`` bench (run by ``make signoff``); netd at every corner;
       every channel bench
   * - Trim and pedestal lines start with row_en high at their operating
       point, so none sees the kick that row_en's rise puts on MB's gate
       (-35.8 mV of the pairs bench's -48.5 mV at fast_hot).
     - serious for the stretch row
     - Every tester line starts from the checked operating point of the
       read phase and goes through the rise, so the kick and its supply
       dependence are in every figure. The pedestal bench prints the
       line-start charge at each condition. Holding the drains near vcm
       would load the blind replica with MB's current.
     - ``pedestal``, ``trim_corners``; ``pairs`` prints
       line_start_error_mv
   * - The model's line-start charge is taken at the condition of a
       compared line, and its NETD reuses the netd deck's spectra, so two
       of its agreements hold by construction.
     - moderate
     - The charge is taken at code 24 and R0 +20 %, which no compared line
       uses, and scales with the blind current; the design notes say what
       each compared line tests. The model's NETD is printed as derived
       from the deck's terms, with no deck figure beside it.
     - ``model_agreement`` at every corner
   * - trim_monotonic reads the nominal slices only; at the kit's hv PMOS
       mismatch the step from code 15 to 16 has a sigma of about 0.45 unit
       and about one channel in a hundred steps backwards.
     - moderate
     - The slices bench also prints the smallest step over the six
       mismatch seeds. The search's final comparison bounds the error of a
       backward step to one code, which the model's population shows
       against the best of all 32 codes, so segmented upper bits are not
       needed.
     - ``slices`` bench; project row ``trim_error``; planted
       fault ``slice16_half_weight`` (trim_monotonic)
   * - The gate filters' pole sits near 4 kHz, inside the band, not below
       100 Hz.
     - minor
     - None: MA's fixed slice and the ratio trim's partition noise exceed
       the goal whatever the filters do, so this stays a recorded limit.
     - ``current_noise_ratio``, out of reach after three recorded attempts
   * - CI takes more than its 30-minute aim (32 min 55 s); the contrast bench
       at slow_cold runs beside the model bench's channel run at the end.
     - moderate
     - The sequencer's read-phase reset lets the first line after reset be
       read, so scene, contrast and the model's channel run read four lines
       instead of five, and the drawn cells' configurations run beside the
       channel's. Per-scene contrast runs were not taken, because the run
       is bound by CPU time and they would add two lines a corner.
     - the clean-clone CI time, recorded in the design notes
   * - A held reset keeps row_en high, so both bolometers conduct for as
       long as rst_n is low, and the selected blind element heats by up to
       3.6 K at 50 C (about -0.23 V on the pair that next meets it).
     - serious
     - The reset state is the read phase of cycle 129 (row_en low,
       ctia_rst high, sample low); the first edge after release starts a
       whole line.
     - ``sequencer`` bench (two resets held for 400 cycles),
       ``sequencer_reset``
   * - MIM.g allows at most 5,625 um2 in one MIM, and bias_gen's 60 pF
       (40,000 um2), the gate filters (13,225 um2 each), CV1 and CPF
       (6,400 um2) exceed it. The channel held about 92,900 um2 of MIM
       against MIM.gR's recommended 174,800 um2 in a layout, so two
       abutted macros would fail, and CGB and CPF had their sensitive node
       on the bottom plate.
     - serious
     - Every filter and decoupling capacitor is an hv MOS capacitor in
       strong inversion over the corners (the timer's in depletion below
       0.6 V, sized for the same release). Cint, Crange, Cc and Ch stay
       MIM: 18 devices, 9,857.5 um2 a channel, the largest 51.59 um
       square, so 17 channels fit the recommended total. Ch has vss on its
       bottom plate.
     - DRC of every drawn cell in its own configuration (``signoff run
       signoff/CELL.toml``, SIGNOFF PASS for all six in the CI run at
       commit f5ff4bb); the abutted pair's DRC comes with the assembled
       macro
