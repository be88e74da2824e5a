clamp, attempt 1
================

Circuit: limiter with a PMOS sensing diode, a 22 Mohm PTAT resistor, a 20:1
mirror into 23 Mohm and a 100 um by 0.3 um NMOS shunt, 50 fF from vrec to the
shunt's gate.

Runs: `.ci/run` on a clean clone, twice on 2026-12-22, clamp at tt, ss_cold
and ff_hot. The second run left vreg free in the operating point.

Result of the second run: the empty-store window ended at 1.56 V (tt) and
1.60 V (ss_cold) after 15 us, with the knee still rising with iptat. The
biased window peaked at 2.043 V at tt and 2.056 V at ss_cold, 0.8 to 1 us
after the carrier started, before the shunt took the rectifier's current.
At tt vrec then settled (printed vrec_max 2.043 V). At ss_cold it still moved
6.8 mV over the last 3 us, so no figure was printed. Row not met.
