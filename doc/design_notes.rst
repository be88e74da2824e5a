Design notes
============

Working notes of the first cut: the choices a reader of the schematics would
ask about, the loop worked on paper, and each design failure with its cause
and fix. Figures name the command that made them. "Scratch run" means a plain
ngspice deck outside the repository, at the kit's plain tt, ss or ff model
sections, which do not move the resistors and capacitors with the corner.

Limiter
-------

The limiter compares vrec with vref. A divider of res_xhigh_po (1912 um over
1300 um, 18.3 Mohm, 0.405 of vrec at the tap) feeds one gate of an nfet_01v8
pair of 4 um by 4 um, and vref feeds the other. The pair's tail (about
0.75 uA) is a 4:1 mirror of a branch fed from vrec through 7.7 Mohm, so the
amplifier runs from about 0.6 V of vrec on, whether or not the bias cell has
started. The pair drives a PMOS mirror and a 2.2 Mohm load to vrec (two
195 um halves) at the tap side's drain (o1). o1 drives a small pfet (0.42 um by
0.5 um), whose current goes into an nfet diode that is 1:100 of the
100 um by 0.3 um shunt. MIMs of 0.32 pF across each string of the divider keep its
ratio at high frequency, so the tap follows a fast rise of vrec.

The knee sits where the pair's unbalance across the 2.2 Mohm load reaches
the small pfet's threshold, about 40 mV of tap above vref. Below it the
shunt draws nothing and the limiter draws its own 0.7 to 1.1 uA. The knee
rests on vref and on the ratio of two strings of the same resistor, so
neither temperature nor the process corner moves it much, and its matching
is set by a 16 um2 pair. The gate of the shunt is a diode node, so it falls
as fast as it rises.

The first cut drove the shunt's gate from a 20:1 mirror into 23 Mohm, with a
22 Mohm PTAT drop in the sensing branch (see the design failures below).

.. list-table:: Limiter alone, vrec swept, scratch runs at the corners' models (current is the limiter's whole draw)
   :header-rows: 1

   * - Corner
     - I at 1.8 V
     - V at 10 uA
     - V at 100 uA
     - V at 300 uA
   * - tt, 27 C
     - 0.85 uA
     - 1.855 V
     - 1.882 V
     - 1.902 V
   * - ss, 0 C
     - 0.73 uA
     - 1.858 V
     - 1.882 V
     - 1.900 V
   * - ff, 70 C
     - 1.08 uA
     - 1.850 V
     - 1.881 V
     - 1.903 V
   * - ss, 70 C
     - 0.82 uA
     - 1.849 V
     - 1.879 V
     - 1.901 V
   * - ff, 0 C
     - 0.96 uA
     - 1.861 V
     - 1.885 V
     - 1.904 V
   * - ss, res and cap low
     - 0.96 uA
     - 1.863 V
     - 1.889 V
     - 1.907 V
   * - ff, res and cap high
     - 0.85 uA
     - 1.845 V
     - 1.875 V
     - 1.897 V

- knee (limiter and bias cell, 300 uA into vrec, 20 fixed-seed samples at
  each corner, `signoff sim signoff/revtag.toml knee --corner
  tt,ss_cold,ff_hot`): 1.892 to 1.915 V over the 60 samples with the strings
  as single instances (1.884 to 1.918 V, sigma 8 to 9 mV, in unit segments).
  The first cut spread from 1.70 to 2.13 V.
- limiter_loop reads the loop gain from the closed-loop response of vref to
  the tap, as ldo_loop does for the regulator, with the 500 pF store and a
  fed current of 100 or 300 uA (`signoff sim signoff/revtag.toml limiter_loop
  --corner tt,ss_cold,ff_hot`): 48.9 to 67.9 degrees with the strings as
  single instances (52.1 to 76.2 degrees in unit segments, whose parasitic
  capacitance was spread along the string). The drive node o1 is the second
  pole, so its load is only 2.2 Mohm, drawn in two halves, and the pfet on it
  is small.
- An ideal current into 500 pF stepped from 30 to 300 uA in 50 ns overshot
  to 1.929 V at tt, 1.928 V at ss_cold and 1.929 V at ff_hot, against
  1.902 V settled (scratch runs). With 30 uA removed and 7 uA drawn for
  3.1 us, the store drooped 71 to 75 mV, of which 43 mV is the load's own.
  The rest is the shunt following its DC law down over about 1 us.
- The limiter no longer clamps before the bias starts, so vrec can rise past
  the bias's start voltage at any rate.
- The knee depends on vref being present. vref comes from the bench here,
  as for the regulator.

The knee moves 2.14 V per volt of vref, so a reference 2% high (0.714 V)
took the worst of the 60 knee samples to 1.944 V with R1 at 1944 um, and the
clamp's cold surge (below) to 1.9509 V at ff_hot with R1 at 1925 um. R1 is
now 1912 um, which lowers the knee by about 20 mV in all. The cost is the
shunt's leakage at 1.8 V: iq at tt rose from 1.712 uA (the comparator of
this round, R1 1944 um) to 1.843 uA. A wider pfet driving the shunt would
have sharpened the knee instead, but it took the loop's margin down to 28 to
44 degrees.

.. list-table:: The limiter against vref, R1 1912 um (knee: 20 fixed-seed samples at each corner; clamp: cold and biased windows at 0 dBm), `signoff sim signoff/revtag.toml knee --samples 20 --at vref_v=0.714,0.686` and `clamp --at vref_v=0.714`
   :header-rows: 1

   * - Figure
     - vref 0.686 V
     - vref 0.714 V
   * - knee over 60 samples
     - 1.845 to 1.872 V
     - 1.904 to 1.932 V
   * - clamp at ff_hot
     - not run
     - 1.9443 V (cold window, at 1.79 us); 1.9698 V at 1.04 us with the
       present regulator
   * - ldo_dc over 20 samples at each corner
     - lowest 1.3576 V with the present regulator
     - highest 1.4401 V with the present regulator

The floor row (at least 1.65 V) holds down to a vref of about 0.59 V. The
knee at 0.714 V and the clamp at ff_hot were run on R1 1912 um; ldo_dc does
not depend on R1. Every row therefore held for vref from 0.686 to 0.714 V
until the regulator's hold-off (LDO). With it vreg no longer takes part of
the store's charge in the clamp's cold window. On the present regulator
(divider capacitor and lvt mirror) the clamp at ff_hot read 1.9441 V at
0.700 V (`signoff sim signoff/revtag.toml clamp --corner
tt,ss_cold,ff_hot`) and 1.9698 V at 0.714 V (the same with `--corner ff_hot
--at vref_v=0.714`), both run on 2026-12-25, the second over the clamp
row's 1.95 V. ldo_dc with 20 samples at each corner read 1.3576 V at
lowest (0.686 V) and 1.4401 V at highest (0.714 V) (`signoff sim
signoff/revtag.toml ldo_dc --at vref_v=0.686,0.714`, the ldo_dc part of
`make vref_records`). Every row now holds for vref from 0.686 to 0.700 V,
the ends that were run; read linearly, the clamp at ff_hot (1.8 V per volt
of vref) reaches 1.95 V near 0.703 V. The clamp at 0.714 V was not run
again at tt and ss_cold.

limiter_loop read 49.6 to 68.3 degrees at 100 and 300 uA over the three
corners with R1 1912 um.

clamp starts the 0 dBm carrier on a store at 1.75 V, just below the knee,
with the bias off and vreg empty (the cold window, 7 us), and then on a store
held at 1.8 V with the bias and regulator seeded (the biased window, 6 us).
vrec_max is the larger of the two peaks, and the deck prints the cold peak
and its time. Before the regulator's hold-off, vreg shared the store's charge
in the cold window, and both rose at about 0.25 V/us until the pass device
let go; vrec then peaked at 1.897 V (ss_cold), 1.9049 V (tt) and 1.9144 V
(ff_hot), and vreg followed the store to 1.835 to 1.858 V and drained
slowly. With the hold-off vreg stays at zero until the bias runs, and the
shunt meets the carrier alone: vrec peaked at 1.9383 V at 1.06 us (tt),
1.9293 V at 1.15 us (ss_cold) and 1.9441 V at 0.96 us (ff_hot), 59 to
70 mV over the 1.870 to 1.874 V where it ended the window, and vreg was
rising through 0.69 to 0.98 V at its end. The biased window peaked at 1.884
to 1.887 V with vreg at 1.402 to 1.403 V (the clean-clone CI run of
be2735d, 2026-12-25). The clamp row keeps 5.9 mV at ff_hot; before the
divider capacitor and the lvt mirror it kept 6.5 mV.

`make clamp_rail` runs the same deck with the cold window at 70 us (the
clamp_rail record, records/records.toml). Its first record, on 09f497d
(2026-12-24), met the row on vrec (peaks 1.8970 to 1.9144 V, settled), but
vreg followed the store to about 1.85 V and drained into its window only at
ff_hot (56.8 us); at tt it ended at 1.4879 V and at ss_cold at 1.5645 V
(doc/attempts/clamp_regulator_window-1.rst). With the regulator's hold-off
and its faster start (LDO) the record was made again on 2026-12-25, and
once more on the regulator of be2735d (divider capacitor and lvt mirror),
143 to 148 minutes a run beside up to 15 other record runs and a CI run
on 8 cores. The
table is the latter; the earlier times to the window were 32.5 (tt), 45.3
(ss_cold) and 22.6 us (ff_hot), with the same peaks within 0.6 mV:

.. list-table:: clamp_rail, cold window of 70 us at 0 dBm (`make clamp_rail J=3`)
   :header-rows: 1

   * - Corner
     - vrec's peak
     - vrec at 70 us, and its move over the last 5 us
     - vreg within 1.35 to 1.45 V from
     - vreg at 70 us
   * - tt
     - 1.9383 V at 1.06 us
     - 1.8731 V, -0.0007 mV
     - 38.2 us
     - 1.3989 V
   * - ss_cold
     - 1.9293 V at 1.15 us
     - 1.8712 V, -0.003 mV
     - 51.4 us
     - 1.3886 V
   * - ff_hot
     - 1.9441 V at 0.96 us
     - 1.8738 V, -0.001 mV
     - 28.0 us
     - 1.4017 V

Both of the record's rows are met at every corner, and the clamp has settled
(doc/attempts/clamp_regulator_window-2.rst for the first of the two). At
ss_cold vreg is still rising into its set point at 70 us.

With vref absent the limiter alone holds vrec at 1.39 to 1.63 V and vreg at
zero, so the reference must run from vrec and start while vrec is below about
1.4 V. late_ref starts an empty store and ramps vref from 0 to 0.70 V over
20 us through the same 1 Mohm once vrec passes 1 V, with the logic's 1 uA
on vreg, and runs for 130 us (the late_ref record, `make late_ref J=6`, run
on 2026-12-25 on the regulator of be2735d, beside 8 to 15 other record runs
and a CI run on 8 cores: 175 to 179 minutes a run at 0 dBm and 154 to 156
at -8 dBm). The time to a regulated vreg is counted from the carrier's start
to the last time vreg was outside 1.35 to 1.45 V. The first record, on
09f497d (2026-12-24), is in doc/attempts/late_ref-1.rst, and the column
before the present regulator is the record of 2026-12-25 with the 150 nA
tail and the hold-off, before the divider capacitor and the lvt mirror.

.. list-table:: late_ref, start-up from an empty store with the reference ramped in
   :header-rows: 1

   * - Run
     - vrec passes 1 V
     - vrec's peak
     - vreg regulated from
     - Before the present regulator
     - On 09f497d
   * - tt, 0 dBm
     - 2.93 us
     - 1.8732 V
     - 63.5 us
     - 58.8 us
     - 90.4 us
   * - ss_cold, 0 dBm
     - 3.36 us
     - 1.8713 V
     - 78.0 us
     - 72.9 us
     - 115.4 us
   * - ff_hot, 0 dBm
     - 2.57 us
     - 1.8740 V
     - 48.7 us
     - 43.0 us
     - 63.7 us
   * - tt, -8 dBm
     - 10.41 us
     - 1.8544 V
     - 65.3 us
     - 50.0 us
     - 54.1 us
   * - ss_cold, -8 dBm
     - 12.54 us
     - 1.8548 V
     - 68.9 us
     - 63.0 us
     - 66.9 us
   * - ff_hot, -8 dBm
     - 8.75 us
     - 1.8513 V
     - 52.8 us
     - 44.4 us
     - 60.8 us

vrec waited at 1.4 to 1.6 V while vref rose and then reached its clamp with
no overshoot: its peak is the level where it settles. Every run is
regulated within the start-up limit of 100 us, the latest at ss_cold and
0 dBm with 22 us to spare. On 09f497d vreg rose there at 13 to 15 mV/us,
the OTA's 100 nA tail over 10 pF of Cc (LDO, Start-up slew and the
hold-off); the 150 nA tail on 7.2 pF roughly doubled that rate. At -8 dBm
the time is set mostly by vrec's own rise and the reference's ramp. The
divider capacitor added 5 to 15 us: vreg now leaves its slew early, near
1.19 V at tt and -8 dBm, and creeps up to its window over about 20 us as
the divider's lead decays. Its highest level in every run is its settled
one, 1.3995 to 1.4016 V, and no run passes 1.45 V (read from the runs'
late_ref.txt).

Rectifier and antenna match
---------------------------

The rectifier has three cross-coupled differential stages. Each has
nfet_01v8_lvt switches of 3 um by 0.15 um, pfet_01v8_lvt switches of 3 um by
0.35 um (the shortest lvt PMOS), and two 0.39 pF MIMs. The NMOS bodies of the
second and third stages sit on their stage's input, so the drawn core needs
deep n-well there.

The core is drawn by one Magic script, layout/rectifier.tcl (`make layout`),
from the kit's devices and MIMs and its own wires. Each stage is two mirrored
halves, so rfp and rfn see the same load, with the MIMs over the PMOS
switches, and the NMOS of stages 2 and 3 sit in a p-well on deep n-well whose
ring holds the stage's PMOS. Only stage 1's guard rings tap the substrate.
The cell is 32.0 um by 47.3 um (1519 um2, signoff's rectifier.area_um2) with
232 fF of extracted wiring; rfp and rfn each carry 57.7 fF, identical in the
extraction. signoff/rectifier.toml holds the core alone: zero errors in both
DRC decks, an LVS match, and rect on the extracted netlist. The first drawing
missed the metal 1 minimum area at the kit's gate contacts (every gate pad now
grows to 0.32 um square) and the wide-metal spacing of the two bottom plates
(the caps moved apart); LVS matched on the first extraction.

.. list-table:: rect vout into 10 uA at -8 dBm with the old antenna (880 ohm, 341 nH), `signoff run signoff/rectifier.toml -j 1` (extracted) and `signoff sim signoff/rectifier.toml rect --corner C --schematic`
   :header-rows: 1

   * - Corner
     - Extracted
     - Schematic
   * - tt
     - 3.198 V
     - 3.554 V
   * - ss_cold
     - 3.432 V
     - 3.797 V
   * - ff_hot
     - 2.895 V
     - 3.246 V

Extraction raised the port's capacitance at tt from 0.081 to 0.100 pF at
rect's held level, where the port then reflected 0.64 instead of 0.44 of the
wave, which cost about 0.35 V.

The antenna was matched at tt and -8 dBm to the whole loaded port (the
extracted core, envdet, the modulator with tx low, wire loads) with vrec held
at 1.7 V. Ra plus the inductor's loss was set to the real part of the port
impedance read at the carrier, and w La to minus its imaginary part, and the
pair was iterated until it moved by under 1%. The first reading, with the
antenna matched earlier to the schematic port (880 ohm, 341 nH), was
539 - j1652 ohm with abs(G) 0.336. Two steps gave ra 502 ohm and la 283.2 nH,
where the port reads 556 - j1628 ohm (Rp 5.32 kohm, Cp 0.096 pF), abs(G) 0.0001,
143 uW delivered and 54.4% conversion efficiency (a scratch deck run through
`signoff sim` at tt). The antenna is now fixed. Records made before this
name the antenna they used.

- The port is far less capacitive than the 0.4 to 0.6 pF first budgeted,
  because the rectifier and modulator together add only about 0.06 pF. Its Q
  is about 3, so the capacitor corners barely detune it, but the antenna must
  present about 500 ohm.
- rect holds vrec at fixed levels and interpolates the level at 10 uA. At
  -8 dBm that level is about 3.2 V, well above the 1.95 V that the limiter
  allows in the circuit, so the port impedance that rect prints belongs to
  that held level, not to the clamped operating point. The frontend bench
  prints the port at the operating point.

Demodulator
-----------

envdet is a small cross-coupled rectifier (vrect) that feeds two diodes.
The first diode (M5) feeds a fast divider, so venv is 0.38 of its cathode
(fast), through R1 of 1.86 Mohm over R2 of 1.14 Mohm with 32 fF on venv. The
second (M6) charges a 15 pF hold node (peak) that only R3 and R4 (4.06 and
1.94 Mohm) discharge, and vdref is 0.32 of peak. Both diodes are
pfet_01v8_lvt of L 1 um with their n-well on their cathode, so no junction
conducts when the carrier falls, even at 100% depth. M5 is twelve fingers of
M6's 2 um, six times its width for twice its current, so at every power
peak sits about 70 mV under fast and vdref is a fixed share of venv less a
small offset: 0.79 of venv at 0 dBm and about 0.72 at -14 dBm. The
comparator takes inp = venv and inn = vdref, so rx is high with full carrier
and goes low while venv is under vdref. The resistors are res_high_po.

In CW peak follows vrect within a few microseconds. When the carrier falls,
venv drops to what the residue rectifies within 0.5 us, while peak decays
only through R3 and R4 (about 90 us at tt, 70 us at ff_hot), so vdref droops
11 to 17% over a 12.5 us delimiter. The threshold therefore holds between
venv under the residue and venv in CW at every power. Near the reader this
matters most: the rectifier clamps the port's CW amplitude, so at 0 dBm and
80% depth the residue still leaves the port half its CW swing (1.78 V CW
against 0.90 V, differential, at tt), the same swing as CW at -14 dBm.

The sizes follow from three limits. venv must stay within the comparator's
input range, so it is at most 0.437 V at 0 dBm (ff_hot). The CW offset
(venv above vdref) and the delimiter margin (vdref above venv at the end of
the delimiter) must each exceed half the comparator's hysteresis plus three
offset sigmas, 27.5 + 10.5 = 38 mV at the widest of the 40 samples. The
threshold's droop over the delimiter must leave the second of these at
0 dBm, where the window is narrowest. The L 1 um diodes keep M6's leakage at
ff, 70 C to a few nA; the first cut's L 0.35 um leaked 158 nA there and
doubled vdref's droop. envdet draws its current from the carrier alone,
about 0.53 uA at 0 dBm and 0.33 uA at -8 dBm, and holds 8160 um of
0.35 um res_high_po (14000 um before) under 15.3 pF of MIM.

The delimiter bench starts the envelope nodes at their CW levels. peak
settles in several microseconds, so the deck first runs 0.5 us of CW five
times: each run measures peak's slope, and the next starts where the last
two slopes extrapolate to zero, with the latch's nodes and rx also started
where the last run left them. The frame then runs 1 us of CW, the
delimiter and 1.5 us of the carrier's return, and the deck prints an error
instead of its figures unless peak moved under 1 mV in the last 0.5 us of
CW with rx high and venv above vdref. The demod deck starts the same way.

.. list-table:: delimiter (envdet, comp and bias cell with the rectifier and modulator on the port, store held at the corner's supply, 80% depth), `signoff sim signoff/revtag.toml delimiter --corner C`, and with `--at pav_dbm=-14` or `-8`
   :header-rows: 1

   * - Run
     - rx errors
     - vdref above venv at the end of the delimiter
     - venv in CW
     - venv at the end of the delimiter
     - venv above vdref in CW
     - CPU of the run
   * - tt, 0 dBm
     - 0
     - 93.6 mV
     - 0.415 V
     - 0.191 V
     - 85.4 mV
     - 701 s
   * - ss_cold, 0 dBm
     - 0
     - 112.3 mV
     - 0.396 V
     - 0.167 V
     - 82.2 mV
     - 623 s
   * - ff_hot, 0 dBm
     - 0
     - 64.2 mV
     - 0.437 V
     - 0.225 V
     - 89.4 mV
     - 653 s
   * - ss_cold, -14 dBm
     - 0
     - 104.2 mV
     - 0.163 V
     - 0.001 V
     - 45.1 mV
     - 395 s
   * - tt, -14 dBm
     - 0
     - 119.8 mV
     - 0.189 V
     - 0.000 V
     - 49.8 mV
     - 339 s
   * - ff_hot, -8 dBm
     - 0
     - 181.6 mV
     - 0.291 V
     - 0.004 V
     - 67.0 mV
     - 386 s

The CPU times of the 0 dBm runs were taken with the machine's eight cores
loaded about twice over; the -14 and -8 dBm runs ran on a lighter machine.

.. list-table:: demod (envdet, comp and bias cell with the rectifier and modulator on the port; CW, delimiter, three data-0 symbols, CW tail), `make demod_records`, that is `signoff sim records/records.toml demod --corner C --at pav_dbm=P --at depth=D`, run on 2026-12-24 on the design as it stands
   :header-rows: 1

   * - Run
     - rx errors
     - vdref above venv at the end of the delimiter
     - Fall of venv in 0.5 us
     - venv with carrier
     - venv under the residue
     - vdref below venv with carrier
   * - tt, -11 dBm, 90%
     - 0 of 4
     - 144.7 mV
     - 176.1 mV
     - 0.223 V
     - 0.0006 V
     - 55.5 mV
   * - ss_cold, -11 dBm, 90%
     - 0 of 4
     - 134.0 mV
     - 150.2 mV
     - 0.203 V
     - 0.0005 V
     - 51.6 mV
   * - ff_hot, -11 dBm, 90%
     - 0 of 4
     - 158.8 mV
     - 197.6 mV
     - 0.254 V
     - 0.0019 V
     - 61.0 mV
   * - tt, -8 dBm, 80%
     - 0 of 4
     - 164.0 mV
     - 174.0 mV
     - 0.262 V
     - 0.0092 V
     - 61.7 mV
   * - ss_cold, -8 dBm, 80%
     - 0 of 4
     - 163.8 mV
     - 164.1 mV
     - 0.243 V
     - 0.0010 V
     - 58.2 mV
   * - ff_hot, -8 dBm, 80%
     - 0 of 4
     - 181.7 mV
     - 196.1 mV
     - 0.291 V
     - 0.0044 V
     - 66.9 mV
   * - tt, -8 dBm, 90%
     - 0 of 4
     - 172.8 mV
     - 200.6 mV
     - 0.262 V
     - 0.0004 V
     - 61.7 mV
   * - ss_cold, -8 dBm, 90%
     - 0 of 4
     - 163.7 mV
     - 178.2 mV
     - 0.243 V
     - 0.0011 V
     - 58.2 mV
   * - ff_hot, -8 dBm, 90%
     - 0 of 4
     - 184.0 mV
     - 224.4 mV
     - 0.291 V
     - 0.0020 V
     - 66.9 mV
   * - tt, -8 dBm, 100%
     - 0 of 4
     - 172.2 mV
     - 213.6 mV
     - 0.262 V
     - 0.0009 V
     - 61.7 mV
   * - ss_cold, -8 dBm, 100%
     - 0 of 4
     - 164.6 mV
     - 184.4 mV
     - 0.243 V
     - 0.0001 V
     - 58.2 mV
   * - ff_hot, -8 dBm, 100%
     - 0 of 4
     - 184.1 mV
     - 236.1 mV
     - 0.291 V
     - 0.0019 V
     - 66.9 mV
   * - tt, -4 dBm, 80%
     - 0 of 4
     - 79.6 mV
     - 177.9 mV
     - 0.324 V
     - 0.1392 V
     - 71.6 mV
   * - ss_cold, -4 dBm, 80%
     - 0 of 4
     - 136.0 mV
     - 190.4 mV
     - 0.310 V
     - 0.0785 V
     - 68.8 mV
   * - ff_hot, -4 dBm, 80%
     - 0 of 4
     - 42.6 mV
     - 161.6 mV
     - 0.351 V
     - 0.1863 V
     - 76.5 mV
   * - tt, -4 dBm, 90%
     - 0 of 4
     - 218.6 mV
     - 239.0 mV
     - 0.324 V
     - 0.0002 V
     - 71.6 mV
   * - ss_cold, -4 dBm, 90%
     - 0 of 4
     - 213.4 mV
     - 227.1 mV
     - 0.310 V
     - 0.0010 V
     - 68.8 mV
   * - ff_hot, -4 dBm, 90%
     - 0 of 4
     - 226.2 mV
     - 271.6 mV
     - 0.351 V
     - 0.0024 V
     - 76.5 mV
   * - tt, -4 dBm, 100%
     - 0 of 4
     - 217.8 mV
     - 266.0 mV
     - 0.324 V
     - 0.0010 V
     - 71.6 mV
   * - ss_cold, -4 dBm, 100%
     - 0 of 4
     - 214.2 mV
     - 236.4 mV
     - 0.310 V
     - 0.0001 V
     - 68.8 mV
   * - ff_hot, -4 dBm, 100%
     - 0 of 4
     - 226.6 mV
     - 290.5 mV
     - 0.351 V
     - 0.0020 V
     - 76.5 mV
   * - tt, 0 dBm, 80%
     - 0 of 4
     - 93.6 mV
     - 217.7 mV
     - 0.415 V
     - 0.1913 V
     - 85.4 mV
   * - ss_cold, 0 dBm, 80%
     - 0 of 4
     - 112.3 mV
     - 218.8 mV
     - 0.396 V
     - 0.1669 V
     - 82.2 mV
   * - ff_hot, 0 dBm, 80%
     - 0 of 4
     - 64.3 mV
     - 208.9 mV
     - 0.437 V
     - 0.2253 V
     - 89.4 mV
   * - tt, 0 dBm, 90%
     - 0 of 4
     - 217.4 mV
     - 302.3 mV
     - 0.415 V
     - 0.0675 V
     - 85.4 mV
   * - ss_cold, 0 dBm, 90%
     - 0 of 4
     - 269.5 mV
     - 284.9 mV
     - 0.396 V
     - 0.0097 V
     - 82.2 mV
   * - ff_hot, 0 dBm, 90%
     - 0 of 4
     - 126.3 mV
     - 269.9 mV
     - 0.437 V
     - 0.1632 V
     - 89.4 mV
   * - tt, 0 dBm, 100%
     - 0 of 4
     - 283.8 mV
     - 346.2 mV
     - 0.415 V
     - 0.0010 V
     - 85.4 mV
   * - ss_cold, 0 dBm, 100%
     - 0 of 4
     - 279.0 mV
     - 308.1 mV
     - 0.396 V
     - 0.0001 V
     - 82.2 mV
   * - ff_hot, 0 dBm, 100%
     - 0 of 4
     - 287.2 mV
     - 370.7 mV
     - 0.437 V
     - 0.0022 V
     - 89.4 mV

All 30 runs found the four reader pulses and decoded them with no rx error.
The narrowest margin at the delimiter's end is 42.6 mV (ff_hot, -4 dBm,
80%), above the 38 mV that the sizes aim at; at 90 and 100% depth the
residue leaves venv under 0.17 V and the margin is 126 mV or more. With
carrier venv stays within 0.203 to 0.437 V, inside the comparator's input
range. The six runs at -8 and -4 dBm and 80% depth were made first, the
other 24 after them, up to eight at once on the 8-core machine, about
10 minutes each.

The delimiter runs in the table before these were made on envdet as it
stands with the comparator before its low common-mode repair (described
below); the CI run of the delimiter bench with the present comparator is in
the README.

The first envdet quoted venv at 0.092 V under the residue at tt and -8 dBm.
No run gives that figure: the frontend runs of the CI show under 6 mV there,
and a scratch run of the first envdet at 80% depth read 0.017 V. The present
envdet reads 0.4 mV at 90% and 9.2 mV at 80% there (table above).

At tt with 5 uA the whole front end with its logic still decodes the frame
(`signoff sim signoff/revtag.toml frontend --corner tt --at iload=5u`:
errors 0, vreg 1.3888 to 1.4212 V, vrec at most 1.871 V, droop 70.1 mV per
pulse, drift 1.48 mV, vdref 129.6 mV above venv at the end of the
delimiter, 1688 s of CPU). Its deck starts peak at the level that its .ic on
vdref implies, so peak is still charging through the 2 us lead-in.

The comparator has a pfet_01v8_lvt input pair of 8 um by 4 um and a
cross-coupled NMOS latch load made of equal unit fingers of 2 um by 1 um
(2 in each diode, 3 in each cross device), each load degenerated by a
res_high_po source resistor (190 um in each diode, 127 um in each cross
device, gm R about 0.5 at the trip point). Its tail is three times the bias
cell's 80 nA. It must decide from a common mode of about 0.02 V, where rx
rises at the end of a low, up to 0.5 V (venv at 0 dBm). At the low end the
tail sits one gate-source voltage above the lower input, and the pair's
drains sit at the load's gate level. The W/L of 2 raises the tail by about
60 mV, and the wide, lightly degenerated loads keep the high side low. Just
before the trip at 0.05 V and ff, 70 C, the tail is at 0.544 to 0.560 V and
the high side at 0.378 V. At 0.5 V and ss_cold the tail reaches 1.13 V,
which leaves 0.22 V for the tail device on a 1.35 V rail.

The output stage reads each side of the latch with one load finger (M8,
M9), each against its own 40 nA source (M10, M11, half of M0). In either
state exactly one of them conducts, so the comparator draws the same current
with rx high and rx low: 0.471 uA from vreg at tt, 0.386 uA at ss_cold and
0.614 uA at ff_hot, its bias branch included (hyst deck, vreg held). The
delay at 50 mV overdrive rose from 0.12 to 0.34 us to 0.24 to 0.46 us with
the longer pair.

.. list-table:: hyst, 40 fixed-seed samples, bias from the bias cell, `signoff sim signoff/revtag.toml hyst --corner ss_cold,tt,ff_hot --samples 40 --at vcm=0.05,0.26`
   :header-rows: 1

   * - Corner, common mode
     - Hysteresis
     - Offset
     - Offset sigma
     - Delay
   * - ss_cold, 0.05 V (project row comp_hyst_low_cm)
     - 38.47 to 53.53 mV
     - -7.82 to 5.83 mV
     - 3.18 mV
     - 0.30 to 0.44 us
   * - ss_cold, 0.26 V (locked row comp_hyst)
     - 39.27 to 54.80 mV
     - -7.79 to 5.87 mV
     - 3.19 mV
     - 0.31 to 0.46 us
   * - tt, 0.05 V
     - 38.88 to 54.35 mV
     - -7.72 to 5.83 mV
     - 3.16 mV
     - 0.27 to 0.38 us
   * - tt, 0.26 V
     - 40.07 to 56.11 mV
     - -7.74 to 5.82 mV
     - 3.16 mV
     - 0.28 to 0.40 us
   * - ff_hot, 0.05 V (project row comp_hyst_low_cm)
     - 38.66 to 53.91 mV
     - -7.45 to 6.07 mV
     - 3.15 mV
     - 0.24 to 0.33 us
   * - ff_hot, 0.26 V (project row comp_hyst_ff_hot)
     - 41.67 to 58.11 mV
     - -7.70 to 5.79 mV
     - 3.14 mV
     - 0.25 to 0.35 us

Without mismatch the hysteresis is 48.9 mV at tt (0.26 V) and falls by 2 to
6 mV toward a common mode of 0 V at ff, 70 C. At the crossings ff_low_supply
and ff_passives_high, with 40 samples at 0.02 and 0.05 V, it read 35.9 to
53.4 mV. The delimiter row asks for at least 10.5 mV of margin, which is
more than three offset sigmas (at most 3.19 mV) at every common mode
measured.

Modulator
---------

Four sky130_fd_pr__cap_var_lvt varactors (20 um by 1 um) lie in series from
rfp to rfn between the two 0.29 pF coupling MIMs, in two pairs that share an
n-well, so each varactor sees a quarter of the port's voltage. The gates sit
at vrec/2 from a 2 x 20 Mohm res_xhigh_po divider through 200 kohm (the
middle gate through 50 kohm), bypassed by 5 pF to vss and 5 pF to vrec, so
that the gates follow vrec/2 while the store charges. The wells are fed
through 200 kohm from one inverter on vrec: at vrec with tx low (depleted,
small capacitance) and at 0 with tx high (accumulated). The inverter's PMOS
(1 um long) stays off with tx at vreg and leaks 2.7 nA at ff_hot with vrec
0.6 V above tx, so there is no level shifter. A 20 Mohm resistor from vrec to
the driver's output gives the operating point a path when vrec is at 0.
The cell's ports are rfp, rfn, tx, vrec and vss.

.. list-table:: stress (vrec held at the corner's supply through 10 ohm, 0 dBm, tx low and tx high windows) and gamma, `signoff sim signoff/revtag.toml clamp gamma stress --corner tt,ss_cold,ff_hot` on the merged cells (gamma at ss_cold run again after the modulator's nodes were seeded)
   :header-rows: 1

   * - Corner
     - Largest terminal pair
     - Modulator, rectifier, envdet
     - dgamma
     - abs(G) tx low, tx high
   * - tt
     - 1.808 V
     - 1.808, 1.651, 1.659 V
     - 0.327
     - 0.030, 0.298
   * - ss_cold
     - 1.673 V
     - 1.615, 1.662, 1.673 V
     - 0.323
     - 0.075, 0.254
   * - ff_hot
     - 1.945 V
     - 1.945, 1.624, 1.633 V
     - 0.330
     - 0.025, 0.351

- The largest pair at tt and ff_hot is the inverter's NMOS from drain to
  source, vrec plus a few mV. At ff_hot the bench's 1.95 V source holds vrec
  at 1.943 V through 10 ohm against the limiter, which then sinks about
  0.7 mA, so that figure has only 5 mV to spare. In the circuit the limiter
  holds vrec near 1.91 V at 0 dBm (clamp), and a varactor sees at most
  1.38 V (branch run before the merge).
- With tx low the port still reflects under 0.08 at every corner, so the
  880 ohm and 341 nH match was kept.
- After a tx edge the control voltage of a varactor is within 2% of its
  final value in 309 ns (rising) and 182 ns (falling), well inside the
  0.78 us half-symbol of a 640 kHz link.
- The modulator draws 45.0 nA from vrec with tx low and 135.1 nA with tx
  high at tt with vrec at 1.8 V and no carrier (39.2 and 117.5 nA at
  ss_cold, 53.0 and 158.9 nA at ff_hot), from `signoff sim
  records/records.toml mod_supply --corner tt,ss_cold,ff_hot --at
  vhold=1.8`. R6 carries the difference.

Bias
----

The bias cell is the first cut's subthreshold beta multiplier with its
capacitive kick, plus a static start path. 16 pfet_01v8_lvt devices of
0.42 um by 20 um in series (20 um is the longest lvt PMOS the kit models)
feed a node that turns on an lvt NMOS pulling the core's PMOS gates down. The
chain's gates sit on a 1/20 copy of the core's NMOS diode, and a five-unit
NMOS on the core's diode holds the node low once the core runs, so the path
leaves about 15 nA at tt (5 nA at ss_cold, 29 nA at ff_hot) with 32 devices,
and twice that with the 16 of the present cell (see Resistors). The PTAT output
that fed the first limiter is gone. The cell has two outputs, ibias_ldo and
ibias_comp. The branch that once fed the modulator was removed with the
modulator's unused ports.

- The core's resistor is one 3440 um instance of res_high_po (3.9 Mohm).
- With the cell alone, its supply held and every gate at zero, the bias
  started from 0.45 V at tt and ff_hot and from 0.55 V at ss_cold within
  300 us, and from 0.7 V within 8.4 us (tt), 26.9 us (ss_cold) and 5.0 us
  (ff_hot) (scratch runs).
- startup's restart case (store at 0.65 V with the bias off, 15 uA fed into
  vrec and falling off between 1.6 and 2.2 V, no carrier) printed 78.5 us at
  tt, 94.1 us at ss_cold and 62.0 us at ff_hot to a regulated output in the
  second clean-clone CI run. The plain start-up printed 55.9, 86.7 and
  40.2 us after a 1 us ramp and 26.3, 64.1 and 2.5 us after a 100 us ramp in
  the same run. The worst, 86.7 us at ss_cold, leaves 13 us to the 100 us
  limit.

LDO
---

The LDO is an NMOS-input OTA (lvt pair) with an lvt PMOS mirror on vrec,
folded through lvt cascodes, driving a pfet_01v8 pass device of 80 um by
0.5 um. Cc (7.2 pF, 60 um by 60 um; 10 pF until the start-up repair below)
runs from vreg to the cascode's source, not to the pass gate, and the pass
gate is tied to vrec by 1 pF in series with 1 Mohm. The divider is 15 Mohm
of res_high_po, two equal 7709 um strings, for vreg = 2 vref, with CF
(0.8 pF, 20 um by 20 um) across the upper string. The OTA's tail is three
times the 50 nA that the bias cell gives it (twice until the same repair),
and a hold-off of three small devices keeps the pass device off while the
bias is off.

The input pair and its PMOS mirror are 4 um by 8 um each. With the first
cut's 2 um by 4 um pair and 1 um by 2 um mirror the offset at vreg was
8.9 mV sigma, and 13 mV in one later run, with a sample 13.4 mV from 1.45 V at
ff_hot. After the resize ldo_dc with 20 fixed-seed samples read 1.3944 to
1.4130 V at tt, 1.3930 to 1.4113 V at ss_cold and 1.3970 to 1.4182 V at
ff_hot (sigma 5.2 to 5.6 mV), and ldo_loop 90.0 to 98.0 degrees with 17.4 to
25.8 dB of gain margin (`signoff sim signoff/revtag.toml ldo_dc ldo_loop
--corner C --samples 20`, on the supply branch before the merge).

The loop was first worked on paper at ff_hot and 0.5 uA for plain Miller
compensation onto the pass gate, with the operating point of the ldo_dc deck:

- Bias core 30 nA, OTA tail 140 nA, gm1 = 1.68 uS. Pass device at 0.68 uA
  (load, divider and the comparator's bias), gm_p = 11.2 uS. The divider gives
  beta = 0.5 and Cout is 100 pF.
- Output pole p2 = gm_p / (2 pi Cout) = 17.8 kHz. The pass gate carries about
  31 fF, far below Cc, so it does not shift p2.
- For 55 degrees the crossover must stay at or under 0.67 p2, so
  beta gm1 / (2 pi Cc) must be at most 0.80 p2, which needs Cc of at least
  9.4 pF. A 70 um by 70 um MIM of about 10 pF puts the crossover at 11.3 kHz
  and costs 32.5 degrees.
- The right-half-plane zero gm_p / (2 pi Cc) lies at 178 kHz and costs 3.6
  degrees, which a 100 kohm nulling resistor moved into the left half-plane.
- The divider tap (3 Mohm with about 50 fF) adds a pole at 1.06 MHz, which
  costs 0.6 degrees.
- Expected margin about 57 degrees. ldo_loop printed 55.9 degrees at 12.1 kHz.

That loop met its margin but let vreg follow the store through a reader
pulse (see the design failures below), so the compensation moved to the
cascode's source. The same Cc then splits the poles without pinning the pass
gate to vreg, and the gate follows vrec through the OTA's mirror and the
1 pF. The 1 Mohm damps a resonance of the gate capacitance with the output
near 180 kHz, which left only 6 dB of gain margin at tt and 5 uA without it.

Start-up slew and the hold-off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While vreg rises at power-up, Cc carries C dvreg/dt into the cascode's
source, and the pass gate is pulled down only by what of the tail is left, so
vreg rises at about the tail current over Cc. With 10 pF and a 100 nA tail
that was 15 to 17 mV/us, and the startup bench at ss_cold (1 us ramp)
printed 81.3 us in the CI run of 09f497d; the late_ref record at ss_cold and
0 dBm took 115.4 us. Scratch runs of the startup deck at ss_cold (cells of
the working tree, 2026-12-25) read the time to a regulated vreg, and of the
ldo_loop deck the phase margin at ff_hot and 0.5 uA:

.. list-table:: Tail and Cc against start-up and margin (scratch runs)
   :header-rows: 1

   * - Tail, Cc
     - startup at ss_cold
     - Margin at ff_hot, 0.5 uA
     - iq at tt
   * - 100 nA, 10 pF (as built before)
     - 82.3 us
     - 86.7 deg
     - 1.843 uA
   * - 150 nA, 10 pF
     - 58.9 us
     - not run
     - not run
   * - 100 nA, 5 pF
     - 47.0 us (vreg peaked at 1.4427 V)
     - 66.7 deg
     - not run
   * - 200 nA, 10 pF
     - 46.2 us
     - 78.0 deg
     - 1.946 uA
   * - 150 nA, 7.2 pF (built)
     - 44.0 us
     - 73.3 deg
     - 1.897 uA

150 nA on 7.2 pF keeps 53 nA of the 2 uA quiescent budget at tt and
more margin than either change alone.

With the bias off, nothing held the pass gate: the OTA's mirror carries no
current, so its gate sat where leakage left it, and in the clamp bench's
cold window (a store at 1.75 V with the bias off and vreg at zero) the
operating point put it at 5 mV. At the release vreg took 1.24 V from the
store in 50 ns and then followed it to about 1.85 V while the bias started;
the pass device cannot pull vreg down, so only the divider drained it
(clamp_rail record, design notes, Limiter). The hold-off is an inverter on
the cell's own ibias input: M11, a pfet_01v8_hvt of 0.42 um by 20 um, lifts
the node hold to vrec while ibias is low, M12 pulls it to ground once the
bias runs, and M13 (nfet_01v8, 0.42 um by 8 um) on hold pulls the mirror
down, so that M6 holds the pass gate at vrec. M13 draws about 3 uA from the
store while the bias is off, and nothing once it runs. M11 is an hvt device
so that with the bias running (its Vsg about 1 V) it leaks 1 to 3 nA at tt;
iq at tt read 1.8967 uA with the hold-off and the 150 nA tail, 1.8426 uA
before. In the same cold window at tt vreg then stayed at zero until the
bias ran at about 0.3 us, and the clamp's shunt met the carrier alone: vrec
peaked at 1.9381 V (tt), 1.9296 V (ss_cold) and 1.9435 V (ff_hot), against
1.9049, 1.8970 and 1.9144 V when vreg shared the store's charge (clamp,
`signoff sim signoff/revtag.toml clamp --corner tt,ss_cold,ff_hot` on
2026-12-25, and the clean-clone CI run of the commit that made the repair).

The first netlist of the hold-off with M13 20 um long failed the startup
deck's operating point at ss_cold (a transient operating point at vrec = 0
that ended in NaN); 8 um long, it solved.

.. list-table:: Line step in scratch runs: vrec falls 90 mV over 3.1 us and recovers over 1 us, vreg minimum and maximum
   :header-rows: 1

   * - Version, corner and load
     - vreg
   * - Miller onto the pass gate, tt, 5 uA
     - 1.3455 to 1.4069 V
   * - 5 pF from pass gate to vrec, tt, 5 uA (pm 48.3 deg at ff_hot, 0.5 uA)
     - 1.3520 to 1.4069 V
   * - 20 pF from pass gate to vrec, tt, 5 uA (pm 35.5 deg at ff_hot, 0.5 uA)
     - 1.3672 to 1.4061 V
   * - Tail at 300 nA, tt, 5 uA (pm 38.3 deg at ff_hot, 0.5 uA)
     - 1.3531 to 1.4164 V
   * - Final, tt, 5 uA
     - 1.3980 to 1.4009 V
   * - Final, ss_cold, 5 uA
     - 1.3968 to 1.4013 V
   * - Final, ff_hot, 5 uA
     - 1.3984 to 1.4011 V
   * - Final, tt, 5 uA with the 2.56 MHz clock train
     - 1.3839 to 1.4075 V

ldo_loop does not break the loop. The divider tap and the pass gate are inside
the cell, so the bench drives vref with an AC source and reads the tap, whose
closed-loop response is H = T / (1 + T), and prints the margin of
T = H / (1 - H). A voltage injection at the tap on a copy of the cell agreed
within 1 degree (scratch runs at ff_hot 0.5 uA, tt 5 uA and ss_cold 0.5 uA).
The cascode gates must not be biased from vref, or that reading is wrong.

ldo_dc and ldo_loop seed every node of the bias and the regulator and solve a
true operating point, trying source stepping and then gmin stepping, from
the last point and then afresh from the seeds, because the res_xhigh_po
divider's voltage coefficient can lead the plain solution to fb near -4.7 kV
or vreg near vrec. Each operating point is checked (divider ratio, fb near
vref, vreg below vrec, bias running) before a figure is printed. At 5 uA the
loop's phase stays above -180 degrees up to 100 MHz, so ldo_loop prints a
line saying so instead of a gain margin.

Rise into the window
~~~~~~~~~~~~~~~~~~~~

While the store charges at -8 dBm, vrec rises at about 0.1 V/us, and the
pass device, its gate held low by the saturated OTA, carries vreg up behind
it at the same rate. The divider's tap carries about 0.37 pF of its own (the
input device's gate and the two strings; a pole at 113 kHz through 3.8 Mohm
in a scratch AC run at tt), so fb lagged half of vreg by about 58 mV, or
1.1 us. In the scratch run of the fed store at ff_hot with 1 uA (below), fb
reached vref only with vreg at 1.529 V, and in the 0.66 us that the OTA's
150 nA took to lift the pass gate vreg rose on to 1.567 V.

CF, 0.8 pF across the upper string, is about twice the tap's own
capacitance, so the divider is overcompensated: on a fast rise fb takes
about two thirds of vreg's step and settles to half of it with a time
constant of about 4.6 us. The loop lets go of the pass gate before vreg
reaches its set point, and vreg then rises into its window from below. The
zero and pole that CF adds lie near 25 and 35 kHz, around the loop's
crossover, and raised the phase margin (ldo_loop, 94.4 against 73.3 degrees
at ff_hot and 0.5 uA).

The mirror was pfet_01v8 and is now pfet_01v8_lvt of the same size. With
the store held at 1.0 V at ss_cold the bias still runs, but the mirror of
standard devices conducted next to nothing, so the cascode pulled the pass
gate to ground and vreg followed the store. When the store came back, the
OTA took the gate only with the store near 1.5 V, after vreg had followed
it past 1.45 V. The lvt mirror keeps the OTA working there.

The table gives the highest vreg in scratch runs with signoff's corner
models: a copy of the startup deck whose empty store is fed by the model's
rectifier law at -8 dBm (isc (1 - (vrec/voc)^k), with the model bench's
parameters at each corner), the startup deck's ramps with 0.5 uA, and a
store at 1.85 V that falls in 10 us to 0, 0.65 or 1.0 V, stays there for
50 us and returns to 1.85 V in 10 us with 1 uA. Each entry is the highest
of tt, ss_cold and ff_hot.

.. list-table:: Highest vreg on the way up (scratch runs)
   :header-rows: 1

   * - Case
     - As built before
     - CF 0.52 pF
     - CF 0.52 pF, lvt mirror
     - CF 0.82 pF, lvt mirror (built)
   * - Store fed at -8 dBm, 1 uA
     - 1.567 V (ff_hot)
     - 1.405 V
     - 1.402 V
     - 1.402 V
   * - Store fed at -8 dBm, 5 uA
     - 1.493 V (ff_hot)
     - 1.405 V
     - 1.401 V
     - 1.401 V
   * - Ramp of 10 us, 0.5 uA
     - 1.581 V (ff_hot)
     - 1.405 V
     - 1.402 V
     - 1.402 V
   * - Ramp of 30 us, 0.5 uA
     - 1.541 V (tt)
     - 1.405 V
     - 1.402 V
     - 1.402 V
   * - Store back from 0 V
     - 1.615 V (tt)
     - 1.405 V
     - 1.401 V
     - 1.400 V
   * - Store back from 0.65 V
     - 1.540 V (ss_cold)
     - 1.405 V
     - 1.401 V
     - 1.401 V
   * - Store back from 1.0 V
     - 1.563 V (ss_cold)
     - 1.467 V (ss_cold)
     - 1.419 V (ss_cold)
     - 1.401 V

With CF at 0.25 pF the fed store still took vreg to 1.478 to 1.488 V with
1 uA. Two other changes were tried on the 0.52 pF version against the store
back from 1.0 V at ss_cold, and neither helped: a copy of M10 feeding the
OTA's tail, so that the tail grows while Cc carries vreg's rise (1.466 V
at best), and CX halved to 0.5 pF (1.467 V, and 1.454 V from 0 V). At the eight
crossings of records/records.toml the built version read at most 1.426 V
for the store back from 1.0 V (ss, 1.6 V, 0 C, passives low; 1.449 V with
CF at 0.52 pF) and at most 1.401 V from 0 and 0.65 V.

Resistors
---------

Every resistor is the kit's poly. res_high_po_0p35 is the default, and
res_xhigh_po_0p35 stays only where high_po would be too long or would load a
node that must stay fast: the limiter's divider (1.1 pF of high_po on its tap
would undo the 0.32 pF MIMs that compensate it), its 195 um load
halves on o1 and its tail resistor, and the modulator's three 20 Mohm
strings. The limiter is as it was before the swap. Each high_po
instance is sized to the resistance that its xhigh_po forerunner had at tt
in ngspice (995 ohm per um of high_po against 7376 ohm per um of xhigh_po, a
DC scratch run of both models at tt), so no cell's operating point moved at
tt. The two models move differently with the res corner and with
temperature; the corner runs hold the result.

ngspice spends about 40 times as long on the kit's xhigh_po model as on its
high_po model. Twenty instances of each, driven by a 10 MHz sine through
1 pF for 50 us at 1 ns steps, took 21.7 s and 0.58 s of CPU (0.32 s with
ideal resistors); a scratch run alone on the machine. Before the swap, the
first 1.5 us of the frontend deck at tt took 48.7 s of CPU, 27.8 s with the
19 xhigh_po instances made ideal and 50.7 s with the 6 high_po ones made
ideal, and 41.4 s without the 16 devices since cut from the bias cell's start
chain (scratch runs, three to eight at a time).

The limiter's divider was tried on high_po too. The knee held (1.897 to
1.922 V over 60 samples) and the loop's margin rose to 58 to 70 degrees, but
clamp overshot (see the design failures). With the divider on xhigh_po and
the tail resistor and load on high_po, clamp read 1.925 V at tt and 1.922 V
at ff_hot, against 1.909 and 1.910 V with the whole limiter on xhigh_po
(`signoff sim signoff/revtag.toml clamp --corner tt,ff_hot` on scratch copies
of the two variants, with the schematic rectifier and the antenna of that
time), because the high_po load put 69 fF on o1 where xhigh_po puts 13 fF.
The load went back on xhigh_po. The tail resistor on high_po then left
limiter_pm at 43.1 degrees at ss_cold and 300 uA in a clean-clone CI run
(48.9 degrees with xhigh_po), because the two models move differently with
the res corner and temperature, so it went back too.

The bias cell's start chain is 16 devices of 0.42 um by 20 um instead of 32,
which doubles its current once the core runs (iq 1.936 uA at tt, with the comparator's earlier loads, in a
`signoff sim` run before CI) and cut 16 of the whole circuit's 118 MOS
devices.

Whole circuit
-------------

.. list-table:: frontend in the clean-clone CI run of commit 2cf1b52 (2026-12-23), extracted rectifier core, antenna 502 ohm and 283.2 nH, figures from each run's log and post script
   :header-rows: 1

   * - Corner, load
     - errors
     - vreg
     - vrec highest
     - droop per pulse
     - drift between the data-0 symbols
     - vdref above venv at the delimiter's end
   * - tt, 0.5 uA
     - 0
     - 1.3872 to 1.4171 V
     - 1.874 V
     - 41.8 mV
     - 1.67 mV
     - 69.4 mV
   * - tt, 5 uA
     - 0
     - 1.3868 to 1.4214 V
     - 1.871 V
     - 71.3 mV
     - 1.75 mV
     - 69.0 mV
   * - ss_cold, 0.5 uA
     - 0
     - 1.3861 to 1.4150 V
     - 1.875 V
     - 36.0 mV
     - 0.68 mV
     - 92.1 mV
   * - ss_cold, 5 uA
     - 0
     - 1.3870 to 1.4188 V
     - 1.872 V
     - 59.3 mV
     - -0.50 mV
     - 91.8 mV
   * - ff_hot, 0.5 uA
     - 0
     - 1.3952 to 1.4191 V
     - 1.872 V
     - 51.3 mV
     - 1.68 mV
     - 43.6 mV
   * - ff_hot, 5 uA
     - 0
     - 1.3909 to 1.4249 V
     - 1.870 V
     - 79.8 mV
     - 1.63 mV
     - 43.0 mV

The smallest distance of a tx-high window's reflection from the CW
reference was 0.339 to 0.354 in the same runs, against the decision
threshold of 0.1. In the same CI run iq printed 1.648 uA at tt against the
2 uA limit, clamp 1.908 to 1.909 V, startup 82.1 us at worst (ss_cold, 1 us
ramp) and the restart 94.5 us at worst (ss_cold). In the CI run of a5f8103,
before the comparator's loads were shortened, iq read 1.937 uA: the longer
loads lifted the comparator's high load node, which drives its output
mirror, and with rx low it drew 1.98 uA from vreg at tt (hyst bench, vreg
held) against 0.85 uA now. The drift at ss_cold and 5 uA, 8.1 mV in that run,
reads -0.50 mV in this one.

In the clean-clone CI run of commit aac3fe5 (2026-12-24), with the logic
co-simulated in every frontend run, all six runs counted no error: the
logic recovered the delimiter and both data-0 symbols, its tx edges fell
on their clock edges, and the four backscatter half-symbols read right.
vreg stayed within 1.3860 to 1.4248 V, vrec peaked at 1.870 to 1.875 V, the
store drooped 36.0 to 78.4 mV per pulse and drifted -0.47 to 1.72 mV between
the data-0 symbols, and vdref sat 42.6 to 92.1 mV above venv at the end of
the delimiter. These match the runs of 2cf1b52 above within 1.4 mV, so
driving tx from the logic moved neither rail.

In the clean-clone CI run of commit 09f497d (2026-12-24), with the present
envdet, comparator and limiter, all six frontend runs again counted no
error. vreg stayed within 1.3915 to 1.4225 V; the store started the frame at
1.87 V and did not pass it, drooped 33.3 to 74.4 mV per pulse and drifted
0.60 to 2.27 mV between the data-0 symbols; and vdref sat 119.3 to
139.6 mV above venv at the end of the delimiter, against 42.6 to 92.1 mV
with the first envdet. Each of the six runs took 12.4 to 13.4 minutes of
wall time on one thread.

In the clean-clone CI run of commit be2735d (2026-12-25), with the
regulator's divider capacitor and lvt mirror, all six frontend runs again
counted no error. vreg stayed within 1.3869 to 1.4161 V (1.3915 to
1.4225 V before), the store drooped 33.5 to 74.9 mV per pulse and drifted
0.58 to 2.41 mV between the data-0 symbols, and vdref sat 119.3 to
139.6 mV above venv at the end of the delimiter.

Long command frame
------------------

`make long_frame` runs the frontend deck, with its logic, through a frame of
a 12.5 us delimiter and 16 data-0 symbols (118.7 us) at ss_cold with 5 uA on
vreg (records/long_frame.toml). Its first run met: the logic recovered all
17 symbols with no error, the reply read right, vreg stayed within 1.3873 to
1.4188 V, vrec peaked at 1.874 V, the store drooped at most 59.4 mV per pulse
and drifted 0.004 mV between the last two symbols, so the store does not
walk down over a long command. The run took 101.6 CPU-minutes and 113.5
minutes of wall time on one thread, beside a CI run on the same machine. It
was made on commit 07e429f, with the first envdet and the comparator before
its low common-mode repair, and has not been made again on the present
design.

Wake from an empty store
------------------------

`make wake J=6` (bench wake in records/records.toml) runs the whole front end
from an empty store (every node at zero) at -8 dBm, with the logic's load on
vreg as a resistance that draws 1 or 5 uA at 1.4 V, for 150 us at a 50 ps
step. It reads the last time at which vreg was outside 1.35 to 1.45 V and
vreg's highest level over the run. It ran on 2026-12-25 on the regulator of
be2735d (divider capacitor and lvt mirror), one ngspice thread a run,
beside up to 9 other record runs on 8 cores, 73 to 76 minutes a run. A
first attempt of the same runs was stopped at the bench's former cap of
120 minutes while 15 other runs and a CI run shared the machine, and the
cap is now 240 minutes:

.. list-table:: wake, `signoff sim records/records.toml wake -j 6 --corner tt,ss_cold,ff_hot`
   :header-rows: 1

   * - Corner, load
     - vreg within 1.35 to 1.45 V from
     - vreg's highest
     - vreg at 150 us
     - vrec at 150 us
   * - tt, 1 uA
     - 46.7 us
     - 1.4012 V
     - 1.4012 V
     - 1.8544 V
   * - tt, 5 uA
     - 48.7 us
     - 1.4009 V
     - 1.4009 V
     - 1.8533 V
   * - ss_cold, 1 uA
     - 58.3 us
     - 1.4005 V
     - 1.4005 V
     - 1.8548 V
   * - ss_cold, 5 uA
     - 61.2 us
     - 1.4003 V
     - 1.4003 V
     - 1.8537 V
   * - ff_hot, 1 uA
     - 36.2 us
     - 1.4015 V
     - 1.4016 V
     - 1.8513 V
   * - ff_hot, 5 uA
     - 37.5 us
     - 1.4010 V
     - 1.4010 V
     - 1.8499 V

The tag wakes at every corner and load, vreg rises into its window without
passing its set point, and the store then sits on the limiter's clamp. On
the regulator before the divider capacitor and the lvt mirror the wake at
1 uA read 45.8 us (tt), 56.4 us (ss_cold) and 35.3 us (ff_hot), and vreg
peaked at 1.5674 V at ff_hot (the same deck, `--corner ff_hot --at
iload=1u`, on e64a95c), over the 1.45 V limit. The record before the
regulator's first repair (commit 2cf1b52, with an earlier envdet,
comparator and limiter divider) read 48.4, 59.8 and 36.9 us.

Crossings
---------

`make crossings J=5` ran each block's shortest bench once at eight crossings
(records/records.toml), and doc/crossings.rst holds signoff's tables of that
run. It ran on the drawn rectifier with the antenna of its second match
(502 ohm, 283.2 nH), the resistors on res_high_po, the 16-device start chain
and the comparator with 555 and 333 um loads, the netlists of the commit that
records it. Every row held except one, which stood in signoff/pending
(crossing_stress) until the run of 2026-12-25 below:

- stress read 1.9517 V at ss, 1.95 V, 0 C (ss_high_supply). The bench holds
  vrec at the crossing's 1.95 V through 10 ohm against the limiter, and the
  modulator's driver, across vrec, adds the carrier's ripple. In the circuit
  the limiter holds vrec near 1.91 V at 0 dBm (clamp read 1.902 to 1.918 V
  at the same crossings). The next highest crossing read 1.9449 V (ff, 1.95 V,
  0 C).
- stress run again at the eight crossings on the design of e693b6d
  (`signoff sim records/records.toml stress -j 8 --corner ... --samples 0`,
  2026-12-25) read at most 1.9489 V, on the modulator at ss_high_supply,
  where the limiter held vrec at 1.938 V through the bench's 10 ohm; the
  next highest was 1.9423 V (ff_cold). The row holds at every crossing, by
  1.1 mV at the highest, and crossing_stress left signoff/pending. Between
  the two runs the limiter's divider was moved (R1 1912 um), envdet and the
  comparator were repaired and the regulator gained its hold-off; which of
  these lowered the modulator's figure by 2.8 mV was not traced.

The first run of this round, with the comparator's loads at 1111 and 666 um,
read the hysteresis under 20 mV in 2 of 320 samples, both at ff and 70 C:
16.79 mV at 1.6 V with res low and 16.85 mV at 1.95 V with res high (the run
before this round read 16.4 mV at the latter); with the shorter
loads (see Design failures, Comparator load headroom) the 320 samples read
35.5 to 57.0 mV. The clamp at ss, 70 C, which the first cut's knee took to
1.992 V, read 1.902 to 1.918 V over the crossings, and the knee over 160
samples 1.887 to 1.916 V. The limiter's margin fell to 46.2 degrees at ss,
70 C and 300 uA. rect_vout read 3.161 to 3.731 V on the extracted core
(2.476 V at least at -11 dBm). startup's worst crossing was 73.6 us and the
restart's 94.5 us, the LDO held 1.4027 to 1.4103 V with at least 86.1
degrees, and onset kept vreg within 1.4029 to 1.4122 V.

After the regulator's repair (150 nA tail, 7.2 pF, hold-off) ldo_dc,
ldo_loop and startup were run again at the eight crossings (`signoff sim
records/records.toml BENCH -j 3 --corner ... --samples 0`, 2026-12-25): the
LDO held 1.4014 to 1.4069 V with at least 73.1 degrees (ff_low_supply,
0.5 uA), startup's worst crossing was 39.9 us (ss_high_supply) and the
restart's 69.3 us. clamp, run again the same way, read 1.9239 to
1.9471 V over the eight crossings, highest at ff, 1.95 V, 0 C (ff_cold),
3 mV under its 1.95 V row (the run before the repair read 1.902 to
1.918 V at the crossings; the hold-off raised the clamp's cold peak by 23 to
34 mV at the three corners). stress was run again too (above). onset, which
also holds the whole front end, was not run again at the crossings then.

With the divider capacitor and the lvt mirror (LDO, Rise into the window)
ldo_dc, ldo_loop, startup, clamp and onset were run again at the eight
crossings (`signoff sim records/records.toml BENCH -j 2 --corner ...
--samples 0`, 2026-12-25). The LDO held 1.3994 to 1.4026 V with at least
94.8 degrees (ff_low_supply, 0.5 uA). startup's worst crossing was 45.5 us
(ss_high_supply) and the restart's 77.4 us, and vreg's highest on the way
up was 1.4026 V over every ramp, load and the restart. clamp read 1.9244 to
1.9474 V, highest at ff_cold, 2.6 mV under its row, and onset kept vreg
within 1.3999 to 1.4054 V. doc/crossings.rst still holds the tables of the
run before the first repair for every bench.

Schematics
----------

Every leaf cell is drawn in xschem with wires, the kit's symbols and the
reason for each size beside its device. The first cut's label grids and
their writer are gone. Each redrawn netlist was compared once with the first
cut's in Netgen (`netgen -batch lvs` with the kit's sky130A_setup.tcl):

- rectifier: circuits match uniquely, no property errors.
- ldo: circuits match uniquely, with property errors only on the input pair
  (2/4 to 4/8) and the mirror (1/2 to 4/8), which were resized on purpose.
  This was compared before its divider became two single instances.
- bias: the core, its outputs, C2 and the kick were checked line by line
  against the first cut's netlist; the static start path is new and the PTAT
  output is gone, so no Netgen match applies.
- limiter, envdet, comp and modulator were redesigned while being redrawn, so
  no comparison applies; their netlists were read after `make netlists`.

The drawings were checked through their netlists. One SVG export of the
limiter, turned into a PNG with ImageMagick, showed its devices but not its
wires, so no drawing was checked by eye.

Sensitivity
-----------

`make sensitivity` runs rect on the extracted core at each corner from -17
to -7 dBm in 1 dB steps, then from -14.75 to -13.25 dBm in quarter steps near
the edge. rect holds vrec at levels from 1.4 V up, so it gives no figure
where even 1.4 V draws under 10 uA, and none where a held level has not
settled to 0.1 uA within its window. The coarse sweep ran at all three
corners, and the quarter steps at -14.75, -14.5 and -14.25 dBm at tt and
ff_hot and at -13.75, -13.5 and -13.25 dBm at ss_cold
(`signoff sim signoff/revtag.toml rect -j 2 --corner C --at pav_dbm=...`).

.. list-table:: Lowest available power for 1.6 V into 10 uA, extracted core, linear between the two runs around it
   :header-rows: 1

   * - Corner
     - Sensitivity
     - vrec into 10 uA at -14 dBm and at -8 dBm
   * - tt
     - -14.26 dBm
     - 1.741 V, 3.487 V
   * - ss_cold
     - not reached by the runs: 2.027 V at -13.25 dBm
     - no figure, 3.729 V
   * - ff_hot
     - -14.28 dBm
     - 1.696 V, 3.181 V

At ss_cold every run at -13.5 dBm and below gave no figure, because a held
level near 1.4 V was still drifting by more than 0.1 uA at the end of its
window. The sensitivity there lies below -13.25 dBm and was not measured.
The product of 10 uA and vrec over the available power peaks at 42 to 44%
between -14.5 and -13 dBm and falls to 17 to 19% at -7 dBm, where the
rectifier is far from its matched load.

Model
-----

The real-number model (model/revtag.sv) advances on a 1 ns step and reads
its parameters from a file of name and value lines. It stops on a missing
file, a missing parameter or a line it cannot read.

- The rectifier delivers isc (1 - (vrec/voc)^k) into the store. voc and isc
  follow power laws in available power through two extracted levels (-8 and
  -14 dBm), and the carrier power scales with the envelope squared.
- The store's capacitance and the front end's quiescent conductance across
  it are read from a slow ramp of the top cell with the port shorted.
- The limiter sinks its own conductance plus an EKV-shaped shunt current
  fitted to a DC sweep of the cell.
- The regulator is one pole toward the lower of its set point and its
  dropout limit.
- venv follows the envelope with separate rise and fall times. vdref charges
  toward its share of venv while venv is above it and decays slowly
  otherwise, and the comparator applies its offset, hysteresis and delay.
- tx selects one of two complex reflection coefficients.

The model bench (bench model, `python3 -m measure.model`) extracts these at
each corner from short decks in bench/model and from the hyst deck, at held
levels and loads away from the compared point (5 to 48 uA of rectifier
current, 5 and 20 uA from the regulator). It then runs the model at -8 dBm
with 10 uA drawn from vreg and compares vrec with a 1.2 us run of the whole
front end at the same point, which starts where the model settles and must
creep by under 1 mV.

.. list-table:: model bench, `signoff sim` at each corner before CI (scratch configuration holding the same bench)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - vrec, model against transistors
     - 1.8672 against 1.8683 V
     - 1.8679 against 1.8689 V
     - 1.8611 against 1.8646 V
   * - voc at -8 and -14 dBm
     - 3.670, 2.555 V
     - 3.935, 2.750 V
     - 3.355, 2.285 V
   * - Knee at 100 and 300 uA
     - 1.8830, 1.9049 V
     - 1.8823, 1.9021 V
     - 1.8823, 1.9070 V
   * - abs(G) at tx low and high
     - 0.031, 0.360
     - 0.050, 0.333
     - 0.092, 0.402
   * - CPU of the run
     - 181 to 201 s
     - 139 to 173 s
     - 137 to 163 s

At -8 dBm into 10 uA the whole front end sits on the limiter, so
vrec_error_mv mainly tests the limiter's law, while voc_v and rout_kohm
show the rectifier. The model's own port deck runs at a 50 ps step like the
whole-circuit benches, and reads 3.5 to 9% less rectifier current than
rect's 15 ps step between 1.4 and 3.0 V at tt.

`make model_records` runs the model at tt: a power sweep from -14 to 0 dBm
through the frontend's frame with 5 uA, the long command frame (delimiter
and 16 data-0 symbols) at 0.5 and 5 uA, and the wake from an empty store at
-8 dBm with 1 uA. Run on 2026-12-25 on the model/revtag_tt.params of
be2735d's regulator (made by `make model_params`), every frame decoded with
no errors, vrec stayed between 1.609 V (-14 dBm) and 1.883 V (0 dBm) over
the sweep, and the long frame's store fell to 1.666 V at 5 uA. The wake
took 30.9 us on the model against 46.7 us on transistors (make wake, tt,
1 uA, on the same regulator), 34% fast: the model's regulator is a
first-order lag (ldo_tau_s 6.6 us from ldo_loop's crossover), which
neither slews nor creeps into its window as the transistors do. On the
regulator before the divider capacitor the model took 34.5 us against
45.8 us, and before the first repair 56.5 us against 48.4 us on commit
2cf1b52. The
model's corner wakes (70.0 us at ss_cold and 45.2 us at ff_hot on commit
aac3fe5's parameters) were not made again. The model's venv law comes from one 90% pulse at -8 dBm; its
vdref is the present envdet's held share of venv (0.755 of venv at tt,
approach 0.36 us, hold 82 us, from the model bench).

Logic
-----

The tag's logic (rtl/) runs from vreg on a 2.56 MHz clock. rx_sync passes
rx through two flops and a filter that follows a new level only once it has
held for 3 clocks (1.2 us). pie_decoder times the filtered rx in clocks (Tari
is 16) and reports each symbol at the rising edge that ends it, 5 to 6
clocks after rx rises. A low of 20 to 40 clocks is a delimiter, and between
rising edges 10 to 19 clocks is a data-0 and 20 to 40 a data-1. Data symbols
count only after a delimiter. fm0_encoder sends MSB first at 640 kHz (two
clocks a half-symbol), ends with a dummy data-1, and raises tx one clock
after the edge that samples reply_start.

logic_bench runs tag_logic around the model with the typical parameters in
Icarus: data pulses with no delimiter, six commands with data-1 at 1.5, 1.75
and 2 Tari, eleven replies of 1 to 8 bits read back as FM0 from the model's
reflection coefficient, and a reset inside a reply and inside a command.
It made 406 checks with no failure and found no unknown output, and it
caught each slip tried on copies of rtl/ (tx without reset, framing kept
through reset, the data-1 threshold at 26 clocks, a second reply_start
honoured, the planted mid-symbol inversion on data-1).

Logic in the frontend bench
---------------------------

The frontend bench runs tag_logic in Icarus through d_cosim. Clock, reset
and reply_start come from sources with 2 ns edges through an adc_bridge at
half of vreg, rx from the comparator through the same threshold, and tx
leaves through a dac_bridge at the corner's vreg and 5 kohm. measure/frame.py
places the clock so that the reply's first edge falls on the frame's tx
start, and measure/frontend.py counts every symbol lost, added or wrong and
every tx edge more than 20 ns from its clock edge as an error, beside the
backscatter states read from the port.

- ngspice lowers trtol from 7 to 1 whenever XSPICE devices are present,
  which nearly doubled the run (3 us took 364 CPU-s instead of 208). The
  deck sets it back to 7, because the logic's events set their own
  breakpoints.
- The first co-simulated run at tt stopped at the reply's last tx fall
  (31.127 us) with "Timestep too small" in the modulator's varactors, after
  d_cosim warned that XSPICE time was behind. The logic's clock now leads the
  supply current's pulses by 10 ns, and the source-driven reply sits in a
  subcircuit that this deck does not place, so it adds no breakpoints. With
  both changes the run passes at every corner. They were made together, so
  which one mended it is not known.
- Side by side at tt and 5 uA on a loaded machine, the co-simulated run took
  23.6 CPU-minutes against 21.1 for the frame driven from a source
  (bench frontend_source in records/records.toml), with the same number of
  timepoints (626,457 against 625,598). ngspice calls d_cosim after every
  accepted step.

.. list-table:: frontend with the logic, 5 uA, `signoff sim` on a scratch configuration holding the same deck, before CI
   :header-rows: 1

   * - Corner
     - errors
     - vreg
     - vrec highest
     - Symbols recovered (end time, code)
   * - tt
     - 0
     - 1.3872 to 1.4212 V
     - 1.8709 V
     - 16.66 us (1), 22.91 us (2), 29.16 us (2)
   * - ss_cold
     - 0
     - 1.3873 to 1.4188 V
     - 1.8717 V
     - 16.66 us (1), 23.31 us (2), 29.56 us (2)
   * - ff_hot
     - 0
     - 1.3911 to 1.4248 V
     - 1.8701 V
     - 16.66 us (1), 22.91 us (2), 29.16 us (2)

The logic's flow (flow/run.tcl, bench logic_flow) runs the stock ORFS flow
on sky130hd up to its final report and reads the slack with one corner's
Liberty loaded at a time, with the 5% derate in the SDC. It read 8.668 and
9.752 ns of setup slack and 0.288 and 0.095 ns of hold slack at the slow and
fast corners, with no routing violation, over 325 instances. The setup
figure is set by the 10 ns bound on rx in the SDC; register paths have about
304 ns of slack. The flow took 212 s of wall time and 4.7 CPU-minutes with
two cores under signoff.

Planted faults
--------------

Each planted fault is a patch in tests/faults that signoff applies to a copy
of the project, and each must turn a met row into a missed one.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - rectifier_well_slip
     - deep n-well drawn for stage 3 only
     - LVS in signoff/rectifier.toml
   * - ldo_divider_slip
     - the regulator divider's lower leg mistyped
     - ldo_vout_min
   * - limiter_tail_slip
     - the limiter's tail resistor R3 entered at 520 um instead of 1040 um
     - iq
   * - fm0_mid_symbol_polarity
     - the encoder's mid-symbol inversion on data-1 instead of data-0
     - logic_failures

The limiter slip moves the model's figures. With it the model bench at tt
printed knee_v 1.8226 V (1.8830 V without it), a quiescent load on vrec of
4.633 uA (1.647 uA) and a model vrec of 1.8139 V (1.8672 V), while iq read
4.634 uA against its 2 uA limit (`signoff sim` of model and iq on a patched
copy). The same slip at a tenth of the length (104 um) lit the shunt at
1.8 V, iq read 1141 uA, and the model bench stopped because the front end's
quiescent conductance came out negative, so the milder slip was kept.
A divider slip that raised the knee (the lower string at 1200 um) was tried
first and moved the knee to 1.9858 V at tt, but a fault on clamp_mismatch
reruns 60 knee samples, about 5 CPU-minutes at 5 s a run, against 7 s for
one iq run.

Design failures
---------------

Delimiter lost near the reader
   At 0 dBm and the standard's 80% depth the first envdet read vdref 30.4 mV
   below venv at the end of the delimiter at tt, with 3 rx errors (-38.9 mV
   at ss_cold, -27.0 mV at ff_hot). The rectifier clamps the port's CW swing
   there, so the residue keeps half of it, and venv fell only from 0.369 to
   0.227 V, compressed further by the clamp device on venv. The switch in
   vdref's charging path, gated by vrect, stayed on under that residue, so
   vdref followed 0.88 of the residue's venv down to 0.197 V and rx rose
   about 4 us into the delimiter. The first notes had called the switch's
   conduction blameless from a run at 90% depth. vdref is now a share of a
   hold node charged through its own diode and discharged only by its
   divider (about 90 us), matched to a diode in venv's path, and the clamp
   is gone. A first hold diode of L 0.35 um leaked 158 nA at ff, 70 C and
   left 22.3 mV of margin at ff_hot; L 1 um holds its leak to a few nA.

Latch started between its states in the delimiter bench
   The clean-clone CI run of commit 11cc22b counted one rx error
   in the delimiter bench at ss_cold (0 dBm, 80% depth) with 112.3 mV of
   margin. The deck started each CW pass with only the latch's x2 set, at
   0.4 V. The output stage (the device gated by x2, its drain and the
   inverter to rx) then began low at ss_cold, and rx rose 0.3 us into the
   frame, which the count read as an added edge. The latch's nodes, the
   output stage's drain and rx now start each pass where the last one left
   them, as the envelope nodes do, and the demod deck starts the same way.
   The rerun counted no error at tt, ss_cold and ff_hot, with margins of
   93.6, 112.3 and 64.3 mV (`signoff sim signoff/revtag.toml delimiter
   --corner tt,ss_cold,ff_hot`).

Stress bench saved a node that envdet no longer has
   The same CI run failed stress_max at every corner: the deck saved
   envdet's switch node, which the new envdet does not have, so ngspice
   stopped with no such vector. The deck now saves envdet's fast and hold
   nodes in its place; stress at tt then read 1.808 V at most
   (`signoff sim signoff/revtag.toml stress --corner tt`).

Comparator headroom at low common mode
   rx rises as venv climbs back through vdref near 0.05 V. There the 16 um
   by 2 um pair's tail sat at 0.51 V at ff, 70 C, level with the load's high
   side (0.45 V before the trip, 0.52 V latched), which a 1.5/1 lvt diode
   plus 0.13 V across its 555 um resistor set. The pair left saturation, and
   the hysteresis fell to 0.98 to 10.6 mV over 40 samples (1.25 mV nominal).
   An 8 um by 4 um pair, 2/1 load fingers with 190 and 127 um resistors and
   a 3:2 ratio give 0.17 V of headroom just before the trip and 38.7 to
   53.9 mV over 40 samples.

Comparator spread with undegenerated loads
   Wide undegenerated loads of the same fingers spread the hysteresis to
   23.5 to 62.0 mV (sigma 7.4 mV). The W/L 2 pair runs near moderate
   inversion, so its lower gm/I multiplies the loads' mismatch at the input.
   gm R near 0.5 at the trip halves it (sigma 3.0 to 3.3 mV) for about
   20 mV of headroom.

Comparator output threshold inside the ramp
   With one 3/1 finger on the output against 40 nA while the diode carried
   90 nA through three fingers at the trip, rx switched before the latch. A
   DC sweep read 21.3 mV of hysteresis with 11.1 mV of offset at ff_hot. The
   output finger now passes about twice its source current at the trip.

Comparator output stage current
   The class-A output stage (a mirror onto the latch nodes) drew nothing
   extra with rx high but 0.24 uA more with rx low (iq 1.886 against
   1.648 uA at tt). Separate 40 nA sources for both sides now give the same
   current in both states (1.7117 and 1.7118 uA at tt before the limiter's
   last change, 1.8426 and 1.8427 uA after it).

Knee too close to 1.95 V for a reference 2% high
   With R1 at 1944 um the worst knee sample read 1.944 V at vref 0.714 V,
   and with R1 at 1925 um the clamp's cold surge read 1.9509 V at ff_hot
   there. R1 at 1912 um brought them to 1.9315 and 1.9443 V.

Clamp's biased window from pinned bias nodes
   The first cold-window deck fixed the bias core's nodes by .ic in both
   windows. In the biased window at ss_cold that left vreg climbing to
   1.498 V at 3.5 us and 1.708 V at 6 us with vrec rippling 36 to 49 mV, so
   the run gave no figure. The same window with the bias seeded by nodesets
   alone (the earlier deck's form) read vreg 1.4055 V and vrec settled at
   1.8699 V on the same circuit (scratch run). Switches now hold the bias off
   and vreg at ground in the cold window only, and the biased window is back
   to 6 us, read over its last 3 us.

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

Comparator delay
   The first comparator took 0.68 us at tt, because its output mirror's
   1 um by 1 um gate was charged by a 37 nA branch. A 0.5 um by 0.5 um mirror,
   loads shortened from 2 to 1.5 um and a tail 1.15 times the bias current
   brought the worst case to 0.475 us at ss_cold.

Comparator hysteresis
   A cross-to-diode load ratio of 2 gave 71 mV, above the subthreshold estimate,
   partly from delay on the ramp. Junction areas in the netlist added about
   4 mV more. The ratio is now 1.6, for 44.7 mV.

Comparator load headroom
   `make crossings` read the hysteresis under 20 mV in 2 of 320 samples,
   both at ff and 70 C (16.4 mV with res and cap high in one run, 16.79 and
   16.85 mV at 1.6 V with res low and at 1.95 V with res high in the next).
   With rx high at ff, 70 C with res and cap high, the load's high side (its
   diode, over a 1111 um source resistor) sat 63 mV below the pair's tail
   node, so the input device on that side ran with 63 mV
   across it and out of saturation, and the current ratio that sets the
   hysteresis rested on its mismatch. Halving the four source resistors
   (555 and 333 um) left 145 mV and brought the same 40 samples to 37.3 to
   52.4 mV. The case is kept as the project row comp_hyst_ff_hot and in
   the crossings.

Envelope headroom at 0 dBm
   venv reached 0.54 V at ss_cold and 0 dBm with a 1 um by 1 um clamp device.
   A 4 um by 1 um clamp holds it at 0.478 V and keeps at least 165 mV of drop
   at -8 dBm.

Port detuned by a placeholder
   The first match was made with 0.15 pF standing in for envdet, far more than
   the real cell with its wire loads, and delivered about 1 uW once the real
   cell was in. The antenna was matched again on the real port.

Slow modulator edges
   With 1 pF coupling MIMs the varactor's bias nodes were about 1 pF each,
   charged at 0.75 uA, so an edge took about 2 us and 1.6 pC. 0.29 pF MIMs
   and a driver current 30 times the bias diode's bring an edge to about
   250 ns and 0.5 pC.

Varactor model overflow
   The kit's cap_var_lvt model evaluates log(cosh(V/0.125)), which overflows
   when a Newton iteration tries some tens of volts across it. Its operating
   point failed at ff_hot and ss_cold, and every transient in which tx switched
   stopped with a time step too small shortly after the first edge (gamma and
   frontend at tt, and a 4 us deck with tx toggling, at gear, trap, gmin 1e-10
   and rshunt 1e10 alike). The varactor is now an nfet_01v8 of 5 um by 1 um
   with its source and drain on one terminal, depleted with tx low and inverted
   with tx high. The same 4 us deck then ran through three tx edges, and gamma
   printed 0.340 at tt. That inversion-mode varactor's oxide then saw up to
   2.9 V at 0 dBm. The modulator is now back on cap_var_lvt (see Modulator
   and the entries below): the overflow came from the drive, which left a
   terminal floating or stiffly driven.

LDO follows the store in a reader pulse
   The first whole-circuit run at tt and 5 uA showed vreg falling from 1.388
   to 1.314 V through the first reader pulse while vrec fell about 90 mV.
   Cc pinned the pass gate to vreg, so a fall of vrec cut the pass device's
   Vsg, and the loop (about 13 us) could not answer within the pulse. A
   capacitor from gate to vrec large enough to help lowered the output pole,
   and more tail current cost margin. Compensation through the cascode's
   source with 1 pF and 1 Mohm from gate to vrec holds vreg within 1.3968 to
   1.4013 V through the same step at every corner.

LDO gate floor at ss_cold
   A regular-threshold cascode bias put the cascode's source at 0.63 V, so the
   pass gate could not fall below about 0.49 V and vreg reached 1.342 V at
   vrec 1.51 V and 5 uA. An lvt bias stack and an 80 um pass device fixed it.

LDO start-up slowed by indirect compensation
   With Cc on the cascode's source, startup printed 112.6 us at tt and
   147.5 us at ss_cold after a 1 us ramp, and vreg was still at 1.335 V 100 us
   after a 100 us ramp at ss_cold. When vreg rose at power-up, Cc lifted the
   cascode's source to about 1 V, which cut the cascode off and left the pass
   gate to the PMOS mirror, and the 100 nA tail then needed some tens of us to
   pull that node back. An nfet_01v8 diode (1 um by 0.5 um) from that node to
   ground now clamps it near one threshold. startup then printed 48.7 us at tt,
   69.2 us at ss_cold and 34.9 us at ff_hot after a 1 us ramp. The diode leaks
   a little in regulation, which moved ldo_dc's output from 1.3998 to 1.4039 V
   at tt and to 1.4082 V at ff_hot, inside the window.

LDO start-up slewed by its tail into Cc
   With the reference ramped in late, vreg was regulated only 115.4 us after
   a 0 dBm carrier met an empty store at ss_cold (late_ref record on
   09f497d), against the 100 us limit. vreg rose at the OTA's 100 nA tail
   over the 10 pF of Cc, 13 to 17 mV/us. The tail is now 150 nA and Cc
   7.2 pF (LDO, Start-up slew and the hold-off); startup at ss_cold fell from
   81.3 to 43.0 us.

Pass device free while the bias starts
   In the clamp_rail record on 09f497d vreg ended its 70 us cold window at
   1.4879 V (tt) and 1.5645 V (ss_cold), above its window. With the bias off
   nothing held the pass gate, which sat at 5 mV, so vreg followed the store
   to about 1.85 V and drained only through the divider. A hold-off on the
   cell's ibias input now pulls the OTA's mirror down while the bias is off,
   so that the mirror holds the pass gate at vrec.

vreg past its window on the way up
   The wake record at ff_hot ran vreg to 1.5674 V with 1 uA before it
   settled, and the startup deck's ramps of 10 and 30 us to 1.5813 V, over
   the 1.45 V limit (rows startup_vreg_peak and wake_vreg_peak, commit
   e64a95c). While the store charged at about 0.1 V/us the divider's tap
   lagged half of vreg by about 58 mV through its own 0.37 pF, so the
   saturated OTA let go of the pass gate only with vreg near 1.53 V. A
   0.8 pF capacitor across the divider's upper string now lets the tap lead
   vreg, and the OTA's mirror is lvt, so that it still works with the store
   near 1.0 V at ss_cold (LDO, Rise into the window).

Whole-circuit runs killed
   Two of the six frontend runs ended with signal 9 while all six ran at once,
   because ngspice kept every node of 1.7 million time points in memory. Every
   bench now saves only the nodes its measurements read.

Backscatter read close to its threshold
   In the first whole-circuit runs the smallest distance of a tx-high window's
   reflection from the CW reference was 0.109 at ss_cold and 5 uA, against a
   decision threshold of 0.1, while gamma read 0.34 in steady state. The
   varactor's bias nodes were still moving 0.35 us after each tx edge. The
   driver current doubled (60 times the bias diode) and the pull-down devices
   shortened from 8 to 4 um, and the reader's window now starts 0.45 us after
   each edge, leaving 0.33 us (over 300 carrier cycles) to read.

Limiter too slow for the 0 dBm surge
   clamp's second window (vrec held at 1.8 V with the bias settled, then
   0 dBm) peaked at 2.056 V at ss_cold and 2.043 V at tt about 1 us after the
   carrier started, before the shunt took the rectifier's current, and at
   ss_cold vrec still moved 6.8 mV over the last 3 us (second clean-clone CI
   run). With 100 to 300 uA
   into 500 pF, vrec rises at up to 0.6 V/us, while the shunt's gate is driven
   by a 20:1 mirror into 23 Mohm and reaches it through only 50 fF of lead
   capacitance. The scratch runs from an empty store fed by an ideal current
   had not shown this, because there the knee was still rising with iptat.
   Fixed by the limiter on vref, whose shunt gate is a diode node (see
   Limiter, and doc/attempts/clamp-2.rst and clamp-3.rst).
   In the same window vreg followed vrec up to 1.87 V, because with the logic
   unloaded only the divider's 117 nA discharges 100 pF once the pass device
   has been pushed on by the fast rise of vrec.

vreg held in the operating point
   The first clean-clone CI run had vreg rising to 1.83 to 1.90 V in every
   frontend run, within 1 us of the start. The deck held vreg at 1.4 V in the
   operating point, which opens the regulator's loop there, and the open loop
   left the pass gate at 0.38 V, fully on. The frontend, gamma and clamp decks
   now hold only the store (and envdet's nodes) and leave vreg to the loop. A
   3 us run of the frontend deck at tt then started with vreg at 1.404 V and
   the pass gate at 0.95 V.

LDO margin at ff_hot and light load
   5 pF of Cc gave 46 degrees at ff_hot and 0.5 uA. 10 pF gave 52.8 degrees
   once the lvt mirrors raised the ff_hot core current to 30 nA. A 100 kohm
   nulling resistor brought it to 55.9 degrees.

Limiter knee on matching
   The first limiter's knee was about 50 nA of PTAT current through 22 Mohm
   on top of a PMOS diode, so offsets in the bias core and in the mirrors
   moved it by tens of mV per mV: 1.70 to 2.13 V over 60 mismatch samples.
   The limiter now compares a divided vrec with vref, so the knee rests on
   the ratio of two strings of one resistor and on a 16 um2 pair: 1.884 to
   1.918 V over the same samples.

Limiter late from an empty store
   The first integrated run of the new limiter peaked at 2.065 to 2.080 V
   from an empty store at 0 dBm, while its biased window held 1.944 V. With
   the pair's gate on the tap, the divider's ratio at high frequency was 0.30
   against 0.39 at DC, so a ramp of 0.6 V/us was read low. 0.32 pF across
   each string instead of 0.2 pF over 0.32 pF brought the peak to 1.87 to
   1.88 V (doc/attempts/clamp-2.rst and clamp-3.rst).

Limiter loop margin
   With a 9 Mohm load on the amplifier's drain and a 2 um by 0.5 um pfet on
   it, the limiter's loop had 20 to 41 degrees at 100 and 300 uA: the drain
   node's pole sat near the loop's 2 to 3 MHz crossover. A 2.2 Mohm load with
   four times the tail current and a 0.42 um by 0.5 um pfet moved the pole
   up for 52 to 76 degrees (limiter_loop), at the cost of about 0.75 uA of
   quiescent current.

Shorter tail fingers raised the knee
   Drawing the 4:1 tail mirror as four 2 um fingers instead of one 8 um
   device raised the knee by 30 mV (1.931 V at 300 uA, tt), because the wide
   single device carried more current than four narrow ones. The upper
   string was shortened from 250 to 243 um to bring the knee back to
   1.902 V.

Onset lifted by the comparator's crossover current
   onset first read 1.452 V on vreg at ff_hot. Its operating point left
   venv and vdref at zero, so the comparator sat between its states and its
   output inverter drew about 7 uA from vreg. When the carrier came, rx
   resolved, that current stopped, and the pass device's current went into
   100 pF. With the envelope nodes at their -8 dBm levels in the operating
   point, as after a carrier, vreg stayed within 1.4085 to 1.4107 V.

False operating point of the whole circuit
   After the LDO's pair and mirror grew, the frontend deck's operating point
   came out with vreg at 1.717 V and its first time step failed. The
   whole-circuit decks now seed the regulator and the bias (bench/seed.inc)
   about the store's starting level, and the operating point comes out with
   vreg at 1.404 V.

Equal times in the carrier records
   A frontend run at tt stopped in its post script because port_bs.txt held
   16 rows with equal times: steps cut below a femtosecond at a clock
   breakpoint print as one time with ten digits. The table reader now keeps
   the last sample of such a run and still refuses a time that goes back.

Bias start-up without a fast ramp
   The capacitive kick does not fire on a slow rise. A start path through the
   chip's own PMOS leakage (0.1 to 8 pA at ss_cold, up to 0.3 uA at ff_hot)
   did not start at ss_cold in 200 us. Chain gates driven from a mirror into a
   diode stack could sit high with the core off and stall the start. Chain
   gates on the core's diode coupled its 2.3 pF into that node and slowed the
   kick (101 to 125 us at ss_cold after a 1 us ramp). The chain's gates now
   sit on a 1/20 copy of the diode, and the kick is kept apart from it,
   because a stronger injector on the kick node overdrove the LDO at power-up
   (95 us at ss_cold).

Quiescent current read with vreg held
   The first iq bench held vreg at 1.4 V in the operating point. Released,
   vreg rose to 1.651 V with the pass gate at 1.78 V, so 0.38 uA had been read
   with the regulator out of regulation. iq now seeds vreg, sets the
   comparator's latch and reads a transient with vreg free: 1.456 uA at tt,
   of which about 0.85 uA is the limiter.

Varactor stalls under a large carrier
   With two cap_var_lvt in series, each seeing half the carrier at 0 dBm,
   the transient stopped with a time step too small 8 to 145 ns after a tx
   edge at tt and ss_cold. A test copy of the kit's model with the kink of
   its series resistance smoothed ran clean, so that kink, swept hard by the
   carrier, stalls ngspice. Four varactors in series, a quarter of the
   carrier each, have run without an error since. Operating points also
   overflowed the model's log(cosh) while the well node floated, which a
   single inverter driver and 20 Mohm from vrec removed.

Varactor multiplier applied twice
   The cap_var_lvt symbol writes both VM=N and m=N, and ngspice applies both,
   so VM=4 gave 16 times the capacitance. Each varactor has VM=1 and is
   repeated as an instance.

Varactor gate bias steps
   With four varactors, 2 pF on the gates' bias let it step 145 mV at each
   tx edge. 10 pF, split between vss and vrec, holds the step near 41 mV and
   keeps the gates near vrec/2 while the store charges, where a bypass to vss
   alone put about vrec plus the carrier across each varactor.

vdref emptied by the delimiter
   vdref was a linear RC from venv that charged and decayed at one rate, so
   it emptied with venv through a delimiter. A switch gated by the rectified
   envelope now opens the charging path when the carrier falls. The first
   switch (1 um by 0.5 um) measured 0.32 Mohm on at tt and 2.9 Mohm at ss_cold
   through body effect at a 0.38 V source, and the offset came out at 47 to
   94 mV. venv at a third of the envelope and a 4 um by 0.15 um switch
   (12 kohm at tt, 51 kohm at ss_cold) fixed it. C5 fell from 2 to 0.75 pF so
   that vdref settles within the lead-in, and R3 grew from 170 to 180 um to
   keep the offset above 30 mV at ff_hot.

Comparator spread on the bias cell
   Biased from the bias cell, the first comparator spread from 31.4 to
   62.6 mV at ss_cold with 8.8 mV of offset sigma and 0.57 us of delay. The
   lvt PMOS pair of 4 um2 mismatched about twice as much as the NMOS, the
   loads ran in weak inversion, and the tail was only 1.15 times the bias.
   Loads of 4 to 8 um length cut the spread but pushed the delay to 0.8 to
   1.8 us and the hysteresis to 67 to 100 mV. A 16 um by 2 um pair, small
   degenerated loads of equal unit fingers and a tail of three times the bias
   fixed both. Mixing finger widths between the diode and the cross pair had
   moved the mean by about 10 mV through narrow-width threshold shift.

CI over its CPU budget
   The first clean-clone CI run of this round took 41.5 minutes on 8 cores
   and 312 CPU-minutes, against 150: the six frontend runs took about 30
   minutes each, clamp 18, and gamma, onset, stress and rect 4 to 7. With the
   kit's poly resistors replaced by ideal ones in a scratch copy, 1 us of the
   frontend deck took 21 s of CPU against 61 s: the poly model, whose body is
   a voltage-dependent expression, was two thirds of the time. The strings of
   the limiter's divider, its tail reference, the LDO's divider and the bias
   core's resistor are now one instance each (52 poly instances down to 23),
   and 1 us of the frontend took 34.8 s against 49.2 s in a side-by-side
   scratch run. The knee and the LDO's output did not move; the limiter's
   margin fell by 3 degrees (see Limiter). CI is still over 150 CPU-minutes.
   The next round moved most resistors to res_high_po (see Resistors) and cut
   the frame (see Frame length and CPU time).

Device bypass
   ngspice's bypass option (`.option bypass=1`) cut the frontend's CPU time
   by 12%, but ldo_loop then read a loop gain of 0 dB at DC and 2.6 degrees
   of margin at ss_cold, where its operating point comes from the transient
   fallback and the small-signal values were left from an earlier iterate. The
   frontend at tt and 5 uA moved too: vreg by 3 mV, the delimiter margin from
   49.9 to 58.3 mV and the drift across the last symbol from 2.0 to -7.8 mV.
   The option is not used.

Resistor swap at nominal values
   The first move to res_high_po sized each instance from the models'
   nominal sheet and end values. In ngspice at tt the xhigh_po strings read
   29% above that nominal figure, so every swapped resistor fell by about a
   third: the LDO's divider and the limiter's tail drew more, and iq read
   1.9974 uA at tt against its 2 uA limit in a whole `signoff run`. The
   lengths were set again from a DC run of both models at tt.

Regulator benches that knew the divider
   ldo_dc and ldo_loop refused an operating point unless the tap was half of
   vreg, to reject the false points of the xhigh_po divider. A planted divider
   slip then printed no figure instead of a vreg out of window. They now check
   that the tap lies between 0 and vreg, which rejects the same false points.

Limiter divider on high_po
   With the limiter's divider on res_high_po, clamp overshot to 2.05 to
   2.12 V from an empty store with the extracted rectifier and the second
   antenna, and vrec crept by 5 to 6 mV at the end of its biased window. The
   1.1 pF of poly to ground on the tap outweighed the 0.32 pF MIMs, so
   the tap lagged a fast rise. The divider is back on res_xhigh_po. That run
   was a whole `signoff run` whose netlists had not been rebuilt after the
   schematic was reverted, so its other figures were not used.

Time step of the carrier benches
--------------------------------

Each RF bench uses the coarsest largest step that moves vrec by under 5 mV
against a step 2.5 times finer.

- frontend, gamma and clamp: 50 ps. The first 12 us of the frontend frame at
  tt and 5 uA (CW lead-in and the first reader pulse) were run at 50 ps and
  20 ps from the same deck. vrec differed by at most 4.6 mV and vreg by
  1.7 mV. The runs took 266 s and 584 s of CPU.
- rect: 15 ps. At tt and -8 dBm, vout moved 3.2 mV against 6 ps, while 20 ps
  moved it 5.3 mV against 8 ps. rect holds vrec at up to 3.6 V, where the
  rectifier's switches swing harder than at the clamped operating point of
  the other benches, and 50 ps read 230 mV low there.

Frame length and CPU time
-------------------------

A coarser step does not buy CPU time on the whole circuit. The first 2 us
of the frontend deck at tt took 40345 time points at a 50 ps largest step
and 29354 at 200 ps, in 106 and 107 s of CPU, because the larger steps took
more Newton iterations each. reltol of 1e-3, 2e-3 and 4e-3 took 164, 160 and
156 s with vrec within 0.4 mV at 2 us, and KLU took 49 s against SPARSE's
54 s over the first 1 us (scratch runs while other simulations shared the
machine, so the seconds compare only with each other). The benches keep
50 ps, reltol 1e-3 and SPARSE.

So the frame is cut instead. It holds 2 us of CW lead-in, the 12.5 us
delimiter, two data-0 symbols and four FM0 half-symbols (31.2 us, against
87.35 us in the first cut and 40.5 us in the round before). The cut rests on
the waveforms of the second clean-clone CI run of this round, with its 40.5 us
frame (commit 82cd846, every frontend run's slow.txt):

- vrec sat within 1.868 to 1.871 V from 1.0 us of lead-in on in the four runs
  read (tt and ss_cold at 5 uA, ff_hot and ss_cold at 0.5 uA), so the store
  now starts at 1.87 V and the lead-in is 2 us. The rail's extremes are read
  from 1.0 us and the CW reference window lies between 0.4 and 1.6 us.
- The troughs of the second and third data-0 symbols lay within 0.26 to
  1.19 mV of each other and their peaks within 1.6 mV in five runs (all but
  ss_cold at 0.5 uA, which was not read), so the third symbol added nothing.
  The first symbol still recovers from the delimiter, and its trough lay 0.9
  to 2.5 mV below the second's. With two symbols the drift is read between
  the ends of the first and the second, and includes that recovery.

The step of 50 ps stays. The first frontend run of the 31.2 us frame (tt,
5 uA, scratch `signoff sim` with the schematic rectifier and the first
antenna) gave errors 0, vreg 1.3832 to 1.4236 V and a drift of 2.0 mV, in
15.6 minutes with eight other simulations on the machine.
