late_ref, attempt 1
===================

Circuit: the design of commit 09f497d, as in clamp_regulator_window,
attempt 1.

Runs: the late_ref record (`make late_ref`, bench/late_ref.sp: an empty
store, the carrier at 0 or -8 dBm, vref ramped from 0 to 0.70 V over 20 us
through 1 Mohm once vrec passes 1 V, 1 uA on vreg, 130 us), at tt, ss_cold
and ff_hot, 2026-12-24.

Result: vreg regulated from 90.4 us (tt), 115.4 us (ss_cold) and 63.7 us
(ff_hot) at 0 dBm, and from 54.1, 66.9 and 60.8 us at -8 dBm; vrec peaked at
1.852 to 1.875 V. Row not met at ss_cold and 0 dBm (limit 100 us).

Cause: once vref had settled vreg rose at 13 to 15 mV/us at ss_cold and
0 dBm, the OTA's tail current over Cc (it slews the cascode's source), and
dipped by 70 to 170 mV as the loop came out of its slew.
