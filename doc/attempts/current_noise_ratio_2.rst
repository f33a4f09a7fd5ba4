current_noise_ratio, attempt 2: replica current doubled
=======================================================

The measures of attempt 1 scaled to a replica current of 0.95 uA a side.
Changes against the committed injection_bias:

- MPQA and MPQB 400/4 um (20 fingers), cascodes 200/2 um, MPR 200/4 um.
- RA and RB 0.81 Mohm at 2 um width, RQA and RQB 0.6 Mohm (0.56 V of
  degeneration), RND and RNQB 0.48 Mohm (0.46 V).
- Blind sink MND and MNQB 320/8 um.
- Gate filters RFA and RFB 0.2 Mohm into 40 pF.

Run: ``signoff sim signoff/dawnreadout.toml netd --corner typical``, and the
same at slow_cold and fast_hot, with the extracted injection_core and ctia.

========== =========== ====== ====== ================ =========
Corner     Worst ratio 1 kHz  5 kHz  noise_current_mk NETD (mK)
========== =========== ====== ====== ================ =========
typical    1.864       1.483  1.316  25.81            27.64
slow_cold  1.573       1.464  1.374  38.30            51.13
fast_hot   2.289       1.632  1.363  22.77            26.68
========== =========== ====== ====== ================ =========

The worst ratio falls at 100 Hz at every corner, against 1.5. injection_bias
draws 3.43 uA at typical and 3.3 V. Not kept.
