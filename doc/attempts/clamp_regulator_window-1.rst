clamp_regulator_window, attempt 1
=================================

Circuit: the design of commit 09f497d. The regulator's OTA has a 100 nA tail
and 10 pF of Cc into the cascode's source; nothing holds the pass gate while
the bias is off.

Runs: the clamp_rail record (`make clamp_rail`, bench/clamp.sp with its cold
window at 70 us: a 0 dBm carrier on a store at 1.75 V with the bias off and
vreg at zero), at tt, ss_cold and ff_hot, 2026-12-24.

Result: vrec peaked at 1.9049 V (tt), 1.8970 V (ss_cold) and 1.9144 V
(ff_hot) and had settled, so clamp_rail_vrec was met. vreg reached its
1.35 to 1.45 V window only at ff_hot (from 56.8 us) and ended at 1.4879 V
(tt) and 1.5645 V (ss_cold), still falling. Row not met at tt and ss_cold.

Cause: with the bias off the pass gate sat at 5 mV, so vreg took 1.24 V of
the store's charge at the release and followed it to about 1.85 V while the
bias started; a PMOS pass device cannot pull vreg down, and the divider
alone drained the 100 pF.
