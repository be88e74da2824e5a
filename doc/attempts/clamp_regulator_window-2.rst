clamp_regulator_window, attempt 2
=================================

Circuit: the regulator's OTA tail raised to 150 nA and Cc cut to 7.2 pF, so
that vreg slews about twice as fast at start-up, and a hold-off on the
cell's ibias input (an hvt PMOS and an NMOS as an inverter, and an NMOS that
pulls the OTA's mirror down while the bias is off) that holds the pass gate
at vrec until the bias runs (design notes, LDO).

Runs: the clamp_rail record (`make clamp_rail J=3`) at tt, ss_cold and
ff_hot, 2026-12-25, on the design of the commit that records it.

Result: vreg stayed at zero until the bias ran, then rose into its window
from 32.5 us (tt), 45.3 us (ss_cold) and 22.6 us (ff_hot) and ended the
70 us window at 1.3993 to 1.4055 V. vrec peaked at 1.9381 V (tt), 1.9296 V
(ss_cold) and 1.9435 V (ff_hot), 1 us after the carrier's start, and had
settled. Both rows met; the row leaves signoff/pending.

The peak is 23 to 34 mV higher than in attempt 1, because vreg's 100 pF no
longer takes part of the store's charge at the start.
