clamp, attempt 1
================

Circuit: limiter with a PMOS sensing diode, a 22 Mohm PTAT resistor, a 20:1
mirror into 23 Mohm and a 100 um by 0.3 um NMOS shunt, 50 fF from vrec to the
shunt's gate.

Run: `.ci/run` on a clean clone, 2026-12-22, clamp at tt, ss_cold and ff_hot.

Result: the empty-store window ended at 1.41 to 1.60 V after 15 us (the knee
still rising with iptat). The biased window peaked at 2.046 V (ss_cold) and
2.032 V (tt) about 1.3 us after the carrier started, then settled near 1.87 V
but still moved 9 to 11 mV over its last 3 us, so the bench printed no
vrec_max. Row not met.
