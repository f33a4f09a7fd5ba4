current_noise_ratio, attempt 1: replica current four times larger
=================================================================

The replica pair of injection_bias was run at 1.902 uA a side instead of
0.476 uA, so that the thermal noise of RA and RB and the degeneration of the
pair and of the blind sink reach x as a smaller share of the bolometers'
noise. Changes against the committed injection_bias:

- MPQA and MPQB 800/4 um (40 fingers), cascodes 400/2 um, MPR 200/4 um.
- RA and RB 4/141 um (b = 7), RQA and RQB 4/211.5 um, RND and RNQB 8/351 um,
  RLN 4/141 um.
- Blind sink MND and MNQB 320/8 um, cascodes 40/2 um.
- Gate filters RFA and RFB 1/141 um (0.2 Mohm) into CGA and CGB of 163 um
  squares (40 pF).
- Dump-node follower tail RPT 2/211.5 um (b = 39), MPT 40/4 um.
- The start-up bench's injection input device 200/4 um.

Run: ``signoff sim signoff/dawnreadout.toml netd --corner typical``, and the
same at slow_cold and fast_hot, with the extracted injection_core and ctia.

========== =========== ====== ====== ================ =========
Corner     Worst ratio 1 kHz  5 kHz  noise_current_mk NETD (mK)
========== =========== ====== ====== ================ =========
typical    1.816       1.419  1.331  24.92            26.75
slow_cold  1.556       1.447  1.396  37.90            50.53
fast_hot   2.185       1.482  1.352  21.04            25.04
========== =========== ====== ====== ================ =========

The worst ratio falls at 100 Hz at every corner, against 1.5. injection_bias
draws 6.35 uA instead of 2.00 uA at typical and 3.3 V, more than twice the
injection's 2.6 uA budget. Not kept.
