revtag datasheet
================

revtag is the analog front end of a passive UHF RFID tag for ISO 18000-6
readers (860 to 960 MHz) in SKY130. From the carrier at the antenna port it
makes a regulated 1.4 V rail for the tag's logic, recovers the reader's PIE
data as a logic level, and answers by switching the port's reactance from
the logic's FM0 stream (PSK backscatter). It needs no battery and no supply
pin. The design is carried from "Design of a Front-End System for Passive
RFID Tags" (master's thesis, 2013), sections 3.2 to 3.5.

::

   antenna   rfp -+- rectifier -- vrec -+- limiter <- vref
             rfn -+                     +- store 500 pF
                  |                     +- bias
                  |                     +- ldo -------- vreg (100 pF) --> logic
                  +- envdet -- comp (on vreg) --------- rx -----------> logic
                  +- modulator (varactors) <----------- tx <----------- logic

The rectifier core is drawn and extracted. Every other block is simulated
from its schematic with estimated wire loads. The tag's logic (rtl/) is
synthesised and routed on sky130_fd_sc_hd and runs from vreg.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rfp, rfn
     - RF
     - Antenna port, balanced. The antenna presents about 502 ohm with a
       283.2 nH matching inductor (Q 30) at 915 MHz.
   * - vrec
     - output
     - Rectified node on the 500 pF store, held below 1.95 V by the limiter.
       Not for loads. It is brought out for test.
   * - vreg
     - output
     - Regulated rail for the logic, 1.35 to 1.45 V, 0.5 to 5 uA, 100 pF
       on chip.
   * - vref
     - input
     - Reference, 0.70 V through about 1 Mohm from a nanowatt reference.
       It sets both the regulated rail and the limiter's knee. It must run
       from vrec and start while vrec is below about 1.4 V (see Reference).
   * - tx
     - input
     - Reflection state from the logic, on the vreg rail. High selects the
       accumulated varactor state.
   * - rx
     - output
     - Demodulated reader data on the vreg rail, high while the carrier is
       up and low during a reader pulse.
   * - vss
     - ground
     - Substrate and ground.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Carrier
     - 860 to 960 MHz; figures at 915 MHz
   * - Available power
     - -8 dBm for every row of the specification, up to 0 dBm for the limiter
   * - Rectified node
     - 1.6 to 1.95 V
   * - Temperature
     - 0 to 70 C
   * - Load on vreg
     - 0.5 to 5 uA average, 2 pC per edge of a 2.56 MHz clock
   * - vref
     - 0.686 to 0.703 V (0.70 V nominal) through 1 Mohm. Above about
       0.703 V the clamp misses its row at ff_hot (see Reference).
   * - Reader modulation
     - PIE at Tari 6.25 us, 3.1 us pulses, 12.5 us delimiter, 80 to 100%
       depth (90% in the whole-circuit rows, 80% at 0 dBm in the delimiter
       rows; -8 to 0 dBm at 80 to 100% and -11 dBm at 90%, no rx error at
       any corner, in the demod record of the design notes)
   * - Backscatter link
     - FM0 at 640 kHz from the logic's 2.56 MHz clock

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, resistors
and capacitors high) and ff_hot (ff, 1.95 V, 70 C, resistors and capacitors
low), and eight crossings between them are recorded in doc/crossings.rst.

Results
-------

Every figure below comes from the clean-clone CI run of commit be2735d
(signoff's own table, SIGNOFF PASS). "Schematic" means the leaf cells'
schematic netlists with estimated wire loads, with the rectifier core from
its extracted layout wherever the bench holds it. "Extracted" marks the
rectifier rows, whose bench holds the extracted core with envdet and the
modulator from their schematics. The model row compares the model with
those transistors.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - From
   * - Rectified output into 10 uA at -8 dBm available, 915 MHz, extracted rectifier core
     - at least 1.6 V
     - 3.1696 V
     - ff_hot
     - extracted
   * - Rectified output into 10 uA at -11 dBm available, extracted rectifier core
     - at least 1.6 V
     - 2.4674 V
     - ff_hot pav_dbm=-11
     - extracted, stretch row
   * - Regulated output, lowest over loads of 0.5 to 5 uA
     - at least 1.35 V
     - 1.4002 V
     - ss_cold
     - schematic
   * - Regulated output, highest over loads of 0.5 to 5 uA
     - at most 1.45 V
     - 1.4021 V
     - ff_hot
     - schematic
   * - Regulated output, lowest over loads of 0.5 to 5 uA, 20 fixed-seed mismatch samples at each corner
     - at least 1.35 V
     - 1.3856 V
     - ss_cold sample 16
     - schematic
   * - Regulated output, highest over loads of 0.5 to 5 uA, 20 fixed-seed mismatch samples at each corner
     - at most 1.45 V
     - 1.4111 V
     - ff_hot sample 7
     - schematic
   * - LDO loop phase margin over the load range
     - at least 45 deg
     - 94.391 deg
     - ff_hot iload=0.5u
     - schematic
   * - Regulated output through a 3.1 us reader pulse at -8 dBm, lowest
     - at least 1.35 V
     - 1.3869 V
     - ff_hot iload=5u
     - schematic
   * - Regulated output through a 3.1 us reader pulse at -8 dBm, highest
     - at most 1.45 V
     - 1.4161 V
     - ff_hot iload=5u
     - schematic
   * - Rectified node at 0 dBm available with the logic unloaded
     - at most 1.95 V
     - 1.9441 V
     - ff_hot
     - schematic
   * - Rectified node held by the limiter and its bias at 300 uA, the rectifier's current at 0 dBm, 20 fixed-seed mismatch samples at each corner
     - at most 1.95 V
     - 1.9013 V
     - ff_hot sample 6
     - schematic
   * - Bias and regulator start-up, from the end of the supply ramp to a regulated output within 1.35 to 1.45 V
     - at most 100 us
     - 48.708 us
     - ss_cold tramp=1u
     - schematic
   * - Front-end quiescent current, logic unloaded, no data
     - at most 2 uA
     - 1.8965 uA
     - tt
     - schematic
   * - Untrimmed comparator hysteresis on a 1.35 V rail, 40 fixed-seed mismatch samples
     - at least 20, at most 80 mV
     - 39.266 mV
     - ss_cold sample 26
     - schematic
   * - Reflection coefficient difference between data states at -8 dBm, abs(G1 - G2)
     - at least 0.2
     - 0.33703
     - ss_cold
     - schematic
   * - Reader symbols lost and backscatter symbols misread, whole front end at -8 dBm, typical
     - at most 0 count
     - 0 count
     - tt iload=5u
     - schematic
   * - Reader symbols lost and backscatter symbols misread, whole front end at -8 dBm
     - at most 0 count
     - 0 count
     - tt iload=5u
     - schematic
   * - Rectified output of the model against the transistors at -8 dBm, into 10 uA
     - at most 60 mV
     - 1.628 mV
     - ff_hot
     - model against schematic
   * - Self-checking logic bench around the model, failed checks
     - at most 0 count
     - 0 count
     - tt
     - RTL and model in Icarus
   * - Reset test in Icarus, outputs unknown after reset
     - at most 0 count
     - 0 count
     - tt
     - RTL and model in Icarus
   * - Setup slack of the routed logic at the slow corner
     - at least 0 ns
     - 8.6684 ns
     - tt
     - routed logic (OpenROAD)
   * - Hold slack of the routed logic at the slow corner
     - at least 0 ns
     - 0.2875 ns
     - tt
     - routed logic (OpenROAD)
   * - Setup slack of the routed logic at the fast corner
     - at least 0 ns
     - 9.7519 ns
     - tt
     - routed logic (OpenROAD)
   * - Hold slack of the routed logic at the fast corner
     - at least 0 ns
     - 0.0947 ns
     - tt
     - routed logic (OpenROAD)
   * - Routing violations of the logic after detailed routing
     - at most 0 count
     - 0 count
     - tt
     - schematic
   * - Rectified node held by the limiter at 300 uA, lowest over 20 fixed-seed mismatch samples at each corner
     - at least 1.65 V
     - 1.874 V
     - ss_cold sample 8
     - schematic
   * - Limiter loop phase margin at 100 and 300 uA of shunt current
     - at least 45 deg
     - 49.599 deg
     - ss_cold ishunt=300u
     - schematic
   * - Regulated output as 0 dBm arrives on the biased front end, 0.5 uA load, lowest
     - at least 1.35 V
     - 1.4006 V
     - ss_cold
     - schematic
   * - Regulated output as 0 dBm arrives on the biased front end, 0.5 uA load, highest
     - at most 1.45 V
     - 1.4047 V
     - ff_hot
     - schematic
   * - Rectified node through the reader frame at -8 dBm, highest
     - at most 1.95 V
     - 1.87 V
     - tt iload=0.5u
     - schematic
   * - Restart from a store left at 0.65 V with the bias off, fed 15 uA, to a regulated output within 1.35 to 1.45 V
     - at most 200 us
     - 77.442 us
     - ss_cold restart=1 tramp=1u
     - schematic
   * - Regulated output from a vrec ramp of 10 and 30 us, highest, at the ends of the load range
     - at most 1.45 V
     - 1.4017 V
     - ff_hot iload=0.5u tramp=10u
     - schematic
   * - Regulated output from a vrec ramp of 1 and 100 us, 1 uA load, highest
     - at most 1.45 V
     - 1.4016 V
     - ff_hot tramp=1u
     - schematic
   * - Regulated output through a restart from a store left at 0.65 V, highest
     - at most 1.45 V
     - 1.4015 V
     - ff_hot restart=1 tramp=1u
     - schematic
   * - Largest voltage across any two terminals of a device of the modulator, rectifier or envdet at 0 dBm, both tx states
     - at most 1.95 V
     - 1.9428 V
     - ff_hot
     - schematic
   * - Untrimmed comparator hysteresis at ff, 70 C, 40 fixed-seed mismatch samples
     - at least 20, at most 80 mV
     - 41.667 mV
     - ff_hot sample 26
     - schematic
   * - Untrimmed comparator hysteresis at a common mode of 0.05 V, 40 fixed-seed mismatch samples
     - at least 20, at most 80 mV
     - 38.467 mV
     - ss_cold vcm=0.05 sample 26
     - schematic
   * - Front-end quiescent current with rx low, logic unloaded, no data
     - at most 2 uA
     - 1.8966 uA
     - tt
     - schematic
   * - rx edges missed or added across a 12.5 us delimiter of 80% depth at 0 dBm, from CW
     - at most 0 count
     - 0 count
     - tt depth=0.8 pav_dbm=0
     - schematic
   * - vdref above venv at the end of a 12.5 us delimiter of 80% depth at 0 dBm, at least three offset sigmas of the comparator
     - at least 10.5 mV
     - 64.302 mV
     - ff_hot depth=0.8 pav_dbm=0
     - schematic

The hysteresis rows are read with a 4.4 mV/us input ramp, so each figure
includes the comparator's decision delay at both trip points, and the
static hysteresis is lower.

Reference
---------

Every row holds for vref from 0.686 to 0.700 V. At 0.686 V the regulator's
lowest mismatch sample reads 1.3576 V. At 0.714 V, 2% above 0.70 V, its
highest reads 1.4401 V and the knee's worst sample 1.932 V, but the clamp at
ff_hot reads 1.9698 V, over its 1.95 V row (1.9441 V at 0.700 V; design
notes, Limiter). Read linearly, the clamp holds up to a vref of about
0.703 V, so the reference may be at most 0.4% high. The knee moves 2.14 V,
the clamp's peak about 1.8 V and the regulated rail about 2 V per volt of
vref.

With vref absent the limiter alone holds vrec at 1.39 to 1.63 V and vreg
stays at zero, so the tag waits there until the reference arrives. The
reference must therefore run from vrec and start while vrec is below about
1.4 V. The late_ref record (`make late_ref`, run on 2026-12-25 on the
regulator of be2735d) ramps vref from 0 to 0.70 V over 20 us through
1 Mohm once vrec passes 1 V, from an empty store with 1 uA on vreg. vrec
rose to its clamp with no overshoot (peak 1.851 to 1.874 V), vreg rose to
its set point without passing it, and it was regulated, counted from the
carrier's start, at:

- 0 dBm: 63.5 us (tt), 78.0 us (ss_cold), 48.7 us (ff_hot);
- -8 dBm: 65.3 us (tt), 68.9 us (ss_cold), 52.8 us (ff_hot).

With a reference that behaves so, the tag is ready within 100 us at every
corner and both powers. The reference must reach 0.70 V within about 20 us
of vrec passing 1 V for these figures to hold.

Quiescent current
-----------------

The table holds vrec at 1.8 V, below the limiter's knee, with no carrier and
the logic unloaded (`make quiescent`). With vrec at the corner's supply the
shunt conducts at ff_hot (1.95 V) and the current is about 1.3 mA, which is
the limiter clamping, not a quiescent draw.

.. list-table::
   :header-rows: 1

   * - Corner
     - rx high
     - rx low
     - Modulator, tx low and tx high
   * - tt
     - 1.897 uA
     - 1.897 uA
     - 45.0 and 135.1 nA
   * - ss_cold
     - 1.583 uA
     - 1.582 uA
     - 39.2 and 117.5 nA
   * - ff_hot
     - 2.856 uA
     - 2.863 uA
     - 53.0 and 158.9 nA

The specification limits the quiescent current at tt only (2 uA); signoff
sim also holds that row at ss_cold and ff_hot, so `make quiescent` ends with
ff_hot's miss. The table was read by `make quiescent` on 2026-12-25 on the
design of this commit. The regulator's 150 nA tail and its hold-off's
leakage added 54 nA at tt. The modulator's current is part of the first two
columns with tx low.

Curves
------

Rectifier against available power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: rect_power.png

vrec into 10 uA and the conversion efficiency (DC power out over the RF
power delivered to the port, at the held level nearest 10 uA) on the
extracted core, with envdet and the modulator (tx low) on the port
(`make sensitivity`). The crosses mark the sensitivity, the lowest available
power that gives 1.6 V into 10 uA:

.. list-table:: Sensitivity, `make sensitivity` (coarse sweep at every corner, quarter steps near the edge as listed in the design notes)
   :header-rows: 1

   * - Corner
     - Lowest available power for 1.6 V into 10 uA
   * - tt
     - -14.26 dBm
   * - ss_cold
     - below -13.25 dBm (2.027 V there), not measured further: the runs below
       it did not settle within the bench's windows
   * - ff_hot
     - -14.28 dBm

Regulator loop
~~~~~~~~~~~~~~

.. image:: ldo_loop.png

Loop gain of the regulator at tt and three loads, read from the closed-loop
response of vref to the divider tap (bench ldo_loop,
`signoff sim signoff/revtag.toml ldo_loop --corner tt`). At 5 uA the phase
stays above -180 degrees, so that load has no gain margin to read.

Reader frame
~~~~~~~~~~~~

.. image:: frame.png

The whole front end with its logic at tt and -8 dBm with 5 uA on vreg
(bench frontend, in the clean-clone CI run of commit be2735d): the
delimiter, two data-0 symbols and the logic's FM0 reply (1, 0). The logic
recovered the delimiter and both data-0 symbols. vreg carries the 2.56 MHz
clock's 2 pC steps, and vrec droops through each reader pulse and recovers
within the next symbol.

Wake from an empty store
~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: wake.png

The model from an empty store at tt and -8 dBm with 1 uA on vreg
(`make model_records`, 2026-12-25, on the regulator of be2735d). The
dashed line marks where vreg entered its window and stayed there on
transistors, 46.7 us, in the whole front end's own run (`make wake`, bench
wake at tt, same regulator and day; 58.3 us at ss_cold and 36.2 us at
ff_hot, and 48.7, 61.2 and 37.5 us with 5 uA). On transistors vreg rose to
its set point without passing it, at most 1.4015 V in the six runs. The
model is 34% faster there, 30.9 us, because its regulator is a first-order
lag that neither slews nor creeps into its window.

Rectifier core
~~~~~~~~~~~~~~

.. image:: rectifier_layout.png

32.0 um by 47.3 um, drawn by layout/rectifier.tcl.

Noise
-----

The regulated rail's noise is an estimate from .noise at the operating
point of the ldo_loop bench (bias cell and regulator at tt, the bench's
1 Mohm reference resistor included), not a noise simulation of the clocked
circuit, which ngspice cannot make. The load is the bench's alone, and the
comparator's own draw from vreg is not in it.

.. list-table:: vreg output noise, ldo_loop at tt (`signoff sim signoff/revtag.toml ldo_loop --corner tt`, 2026-12-25, on the regulator of be2735d)
   :header-rows: 1

   * - Load
     - Density at 1 kHz
     - Density at 100 kHz
     - Integrated, 10 Hz to 10 MHz
   * - 0.5 uA
     - 686 nV/rtHz
     - 211 nV/rtHz
     - 128 uV rms
   * - 1.5 uA
     - 686 nV/rtHz
     - 229 nV/rtHz
     - 145 uV rms
   * - 5 uA
     - 685 nV/rtHz
     - 201 nV/rtHz
     - 197 uV rms

The reference resistor alone gives 129 nV/rtHz at the OTA's input, or about
257 nV/rtHz at vreg through the divider's gain of 2.

Changes from the published design
---------------------------------

- The published front end runs from a 2.6 V rectified node, because its
  process had thresholds of 0.7 and 0.9 V. SKY130's 1.8 V devices allow
  1.95 V across any two terminals, so the limiter clamps vrec near 1.9 V and
  every device of the port (rectifier switches, envdet, modulator) is held
  within 1.95 V with the carrier at 0 dBm on top.
- The rectifier's switches are nfet_01v8_lvt and pfet_01v8_lvt, because the
  lower threshold lets a switch conduct on a smaller part of the carrier's
  swing, and that sets the sensitivity.
- Three cross-coupled differential stages, where 3.18 V into 10 uA at
  -8 dBm (extracted, ff_hot) leaves room for the extracted port's loss and
  for the sensitivity edge.
- The store is 500 pF, so that 7 uA drawn through a 3.1 us reader pulse
  droops vrec by about 43 mV.
- The regulator's divider is two strings of one poly resistor
  (res_high_po, 15 Mohm), because a divider of diode-connected PMOS moves its
  ratio with threshold and temperature, and the regulated window is only
  plus or minus 50 mV.
- The regulator keeps a two-stage error amplifier with one compensation
  capacitor (7.2 pF) from vreg into the source of the OTA's cascode, that is,
  Miller compensation through a current buffer in place of the published
  direct plus indirect Miller compensation. A capacitor onto the pass gate
  pinned the gate to vreg, so vreg followed the store down through a reader
  pulse (1.3455 V at tt). Through the cascode the gate follows vrec instead.
- The regulator holds its pass device off while the bias is off (three
  small devices on its own bias input pull the OTA's mirror down), and
  0.8 pF across the divider's upper string lets the divider's tap lead vreg
  while the store charges, so that vreg rises into its window from below
  instead of following the store past it. A PMOS pass device cannot pull
  vreg back down.
- The limiter compares 0.405 of vrec with vref in an nfet pair and drives a
  100 um shunt through a 1:100 diode mirror. The published limiter senses
  vrec with a device stack. A stack's knee moved with threshold and
  temperature, and a PTAT-compensated stack spread from 1.70 to 2.13 V over
  mismatch, against a 1.6 to 1.95 V window. The knee now rests on vref and
  a resistor ratio, so it moves 2.14 V per volt of vref.
- The modulator is four cap_var_lvt accumulation varactors in series across
  the port between two MIMs, so that each sees a quarter of the carrier.
  Their gates sit at vrec/2 and their wells are switched between vrec and 0
  by an inverter on vrec, so no terminal pair exceeds 1.95 V at 0 dBm and
  the switching charge comes from the store.
- The bench antenna is 502 ohm with 283.2 nH (Q 30), matched at tt to the
  extracted port (rectifier, envdet and modulator with tx low).
