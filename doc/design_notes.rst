Design notes
============

Working notes of the first cut: the choices a reader of the schematics would
ask about, the loop worked on paper, and each design failure with its cause
and fix. Figures name the command that made them. "Scratch run" means a plain
ngspice deck outside the repository, at the kit's plain tt, ss or ff model
sections, which do not move the resistors and capacitors with the corner.

Limiter
-------

The limiter is one pfet_01v8 diode in series with a 22 Mohm res_high_po
resistor that carries the bias's PTAT current (iptat), so the drop across the
resistor rises with temperature and cancels most of the diode's fall. A 20:1
PMOS mirror of the diode current drives a 23 Mohm res_xhigh_po load, whose
node drives a 100 um by 0.3 um NMOS shunt directly. There is no amplifier
between sense and shunt.

DC sweep of vrec, scratch runs:

.. list-table::
   :header-rows: 1

   * - Corner
     - I at 1.6 V
     - I at 1.8 V
     - V at 1 uA
     - V at 300 uA
     - V at 1 uA, no iptat
   * - tt, 27 C
     - 0.18 nA
     - 12.6 nA
     - 1.847 V
     - 1.887 V
     - 0.729 V
   * - ss, 0 C
     - 0.10 nA
     - 5.9 nA
     - 1.878 V
     - 1.913 V
     - 0.804 V
   * - ff, 70 C
     - 0.40 nA
     - 15.6 nA
     - 1.857 V
     - 1.906 V
     - 0.620 V

- With no bias current the knee sits at 0.62 to 0.83 V. The bias core was
  run in scratch at that supply at each corner and starts there, so the tag
  cannot stall on the unbiased knee.
- The knee was left with a small positive drift (about 0.8 mV/K) to offset the
  pairing of ss with cold and ff with hot. Away from those pairings it fails:
  ss at 70 C clamps at 1.992 V at 300 uA. This is a crossing outside the three
  corners and stands in signoff/pending.
- Cutting the loop at the shunt gate, with an ideal current into 500 pF, gave
  93 to 140 degrees of phase margin at 100 and 300 uA (scratch runs with 2 pF
  on the iptat node, before it became 1 pF). There is no gain stage, so the
  two low-frequency poles of the plan's case do not arise.

LDO loop at ff_hot and 0.5 uA
-----------------------------

Worked before simulation, with the operating point of the ldo_dc deck at
ff_hot:

- Bias core 30 nA, OTA tail 140 nA, gm1 = 1.68 uS. Pass device at 0.68 uA
  (load, divider and the comparator's bias), gm_p = 11.2 uS. The divider gives
  beta = 0.5 and Cout is 100 pF.
- Output pole p2 = gm_p / (2 pi Cout) = 17.8 kHz. The pass gate carries about
  31 fF, far below Cc, so it does not shift p2.
- For 55 degrees the crossover must stay at or under 0.67 p2, so
  beta gm1 / (2 pi Cc) must be at most 0.80 p2, which needs Cc of at least
  9.4 pF. We chose a 70 um by 70 um MIM of about 10 pF, which puts the
  crossover at 11.3 kHz (0.64 p2) and costs 32.5 degrees.
- The right-half-plane zero gm_p / (2 pi Cc) lies at 178 kHz and costs 3.6
  degrees. A 100 kohm nulling resistor (1/gm_p is 89 kohm) moves it into the
  left half-plane near 1.45 MHz.
- The divider tap (3 Mohm with about 50 fF) adds a pole at 1.06 MHz, which
  costs 0.6 degrees.
- Expected margin about 57 degrees. ldo_loop at ff_hot and 0.5 uA printed
  55.9 degrees at 12.1 kHz.

ldo_loop does not break the loop. The divider tap and the pass gate are inside
the cell, so the bench drives vref with an AC source and reads the tap, whose
closed-loop response is H = T / (1 + T), and prints the margin of
T = H / (1 - H). A voltage-and-current double injection on a copy of the cell
cut at the tap agreed within 0.3 degrees and 0.6% in crossover at ff 0.5 uA,
tt 5 uA and ss 1.5 uA (scratch runs).

Design failures
---------------

Limiter knee spread
   The first limiter stacked a pfet and an nfet diode against a mirrored
   PTAT current and clamped at 1.735 V (ff_hot) to 2.033 V (ss_cold) at 300 uA.
   Two thresholds moved the reference, and the series PTAT resistor cut the
   sensing gain about 3.6 times. One pfet diode with the PTAT drop and a
   resistively loaded 20:1 mirror brought the spread to 1.887 to 1.913 V.

Limiter turn-on overshoot
   At ss_cold with 300 uA into an empty 500 pF store, vrec overshot to 4.6 V,
   then 2.9 V. When the bias started, its PMOS gates were still pulled low and
   sent a burst of iptat that charged the 22 Mohm node, which decays over about
   10 us, so the knee stood high. Fixed with 0.8 pF from vrec to the bias's
   PMOS gate line, a weaker kick device (L 4 um) with a stronger discharge,
   1 pF on the limiter's iptat node and 50 fF of lead from vrec to the shunt
   gate. The scratch peak is now 1.905 V.

Bias headroom below the unbiased knee
   With pfet_01v8 mirrors the bias needed about 1.1 V, above the 0.6 to 0.8 V
   at which the limiter clamps with no bias current. pfet_01v8_lvt mirrors let
   the bias run from 0.55 V at ff_hot.

LDO margin at ff_hot and light load
   5 pF of Cc gave 46 degrees at ff_hot and 0.5 uA. 10 pF gave 52.8 degrees
   once the lvt mirrors raised the ff_hot core current to 30 nA. A 100 kohm
   nulling resistor brought it to 55.9 degrees.
