vreg_peak, attempt 1
====================

Rows: startup_vreg_peak, startup_vreg_peak_edges and restart_vreg_peak in
signoff/revtag.toml, and wake_vreg_peak in records/records.toml.

Circuit: a 0.8 pF MIM (20 um by 20 um) across the upper string of the
regulator's divider, about twice the tap's own 0.37 pF, so that fb leads
vreg on a fast rise, and the OTA's PMOS mirror moved from pfet_01v8 to
pfet_01v8_lvt of the same size (design notes, LDO, Rise into the window).

Runs: the startup bench at tt, ss_cold and ff_hot and at the eight
crossings, the clean-clone CI run of be2735d, and the wake record
(`make wake J=6`) at each corner with 1 and 5 uA, 2026-12-25, on be2735d.

Result: vreg's highest level was at most 1.4017 V in the startup rows at
the corners (10 and 30 us ramps at 0.5 and 5 uA, 1 and 100 us ramps, the
restart), at most 1.4026 V at the crossings, and at most 1.4015 V in the
six wake runs, where vreg reached its window from 36.2 to 61.2 us. Before
the change the same rows read up to 1.5813 V (startup) and 1.5674 V (wake
at ff_hot, 1 uA). Every row met; the rows leave signoff/pending.
