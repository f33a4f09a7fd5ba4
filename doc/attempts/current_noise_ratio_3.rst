current_noise_ratio, attempt 3: doubled current, larger resistors
=================================================================

Attempt 2 with the rhigh of the replica chain at four times the area,
because rhigh's 1/f noise was comparable to its thermal noise at 100 Hz.
Changes against the committed injection_bias:

- MPQA and MPQB 400/4 um (20 fingers), cascodes 200/2 um, MPR 200/4 um.
- RA and RB 4/285 um (0.81 Mohm), RQA and RQB 4/423 um (0.6 Mohm), RND and
  RNQB 4/351 um (0.48 Mohm), RLN 2/141 um.
- Blind sink MND and MNQB 320/8 um, cascodes 40/2 um.
- Gate filters RFA and RFB 1/141 um (0.2 Mohm) into 163 um squares (40 pF).
- Dump-node follower tail RPT 2/211.5 um (b = 39), MPT 40/4 um.
- The start-up bench's injection input device 200/4 um, and the tracking
  bench's irep 0.971 uA and rrep 0.806 Mohm.

Run: ``signoff sim signoff/dawnreadout.toml netd --corner typical``, and the
same at slow_cold and fast_hot, with the extracted injection_core and ctia.

========== =========== ====== ====== ================ =========
Corner     Worst ratio 1 kHz  5 kHz  noise_current_mk NETD (mK)
========== =========== ====== ====== ================ =========
typical    1.845       1.478  1.316  25.74            27.58
slow_cold  1.565       1.462  1.374  38.29            51.14
fast_hot   2.246       1.619  1.361  22.61            26.55
========== =========== ====== ====== ================ =========

The worst ratio falls at 100 Hz at every corner, against 1.5. With every
device of injection_bias silent the same deck gives 1.73, 1.53 and 2.00,
led by the flicker of MA's fixed slice in injection_core. injection_bias
draws 3.48 uA at typical and 3.3 V, 0.9 uA over the injection's 2.6 uA
budget, and its area about doubles (gate capacitors 26,500 to 53,100 um2,
resistor bodies 34,100 to 68,000 um2). The scene bench then gave 40.5 uW
and the pedestal bench -17.63 to +7.12 mV over six samples. NETD at
slow_cold stays at 51.1 mK. Not kept.
