late_ref, attempt 2
===================

Circuit: as in clamp_regulator_window, attempt 2: the regulator's OTA tail
at 150 nA on 7.2 pF of Cc, and the hold-off on its ibias input.

Runs: the late_ref record (`make late_ref J=6`) at tt, ss_cold and ff_hot,
0 and -8 dBm, 2026-12-25, on the design of the commit that records it.

Result: vreg regulated from 58.8 us (tt), 72.9 us (ss_cold) and 43.0 us
(ff_hot) at 0 dBm, and from 50.0, 63.0 and 44.4 us at -8 dBm; vrec peaked at
1.8515 to 1.8752 V. Both rows met at every run; the row leaves
signoff/pending.
