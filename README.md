# revtag

revtag is the analog front end of a passive UHF RFID tag (ISO 18000-6, 860 to
960 MHz) in SKY130, at transistor level. It turns -8 dBm of available carrier
at 915 MHz into a regulated 1.4 V rail for the tag's logic, recovers the
reader's PIE data on rx, and answers by switching MOS accumulation varactors
across the antenna port (PSK backscatter) from tx. It is carried from the 0.5 um CMOS
design of "Design of a Front-End System for Passive RFID Tags" (master's
thesis, 2013), sections 3.2 to 3.5.

```
 antenna (bench)              revtag
 Vs, Ra, L (Q 30) -+- rfp -+- rectifier ---- vrec -+- limiter <- vref
                   +- rfn -+                       +- store 500 pF
                           |                       +- bias --- ibias --+
                           |                       +- ldo ---- vreg ---+-- vreg, 100 pF --> logic
                           |        vref 0.70 V --^                    |
                           +- envdet -- venv, vdref -- comp (on vreg) -+-- rx --> logic
                           +- modulator (varactors, driver on vrec) <------ tx <-- logic
```

## Results

The table is signoff's own (build/signoff/revtag/spec/table.md) from `.ci/run`
on a clean clone of commit be2735d on 2026-12-25, which ended SIGNOFF PASS
for both revtag.toml and rectifier.toml, with every analog block as
transistors. The rectifier core is simulated from its extracted layout
(capacitance only) in every bench that holds it (rect, model, and every
whole-circuit bench); every other cell is simulated from its schematic
netlist with estimated wire loads, which is why signoff marks the rows 'on
the schematic'. The model row compares the model (model/revtag.sv) with
those transistors; the logic rows come from Icarus and the routed logic.
The rows after the routing row are the project's own, in
signoff/revtag.toml. signoff/pending lists what is still open; it is
empty. The records made outside CI are in the design notes, among them the
wake from an empty store, whose vreg_peak rows read at most 1.4015 V.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Rectified output into 10 uA at -8 dBm available, 915 MHz, extracted rectifier core | at least 1.6 | 3.1696 | V | ff_hot | 3.1696 | 3.7094 | met on the schematic |
| Rectified output into 10 uA at -11 dBm available, extracted rectifier core | at least 1.6 | 2.4674 | V | ff_hot pav_dbm=-11 | 2.4674 | 2.8737 | met on the schematic (stretch) |
| Regulated output, lowest over loads of 0.5 to 5 uA | at least 1.35 | 1.4002 | V | ss_cold | 1.4002 | 1.4013 | met on the schematic |
| Regulated output, highest over loads of 0.5 to 5 uA | at most 1.45 | 1.4021 | V | ff_hot | 1.4006 | 1.4021 | met on the schematic |
| Regulated output, lowest over loads of 0.5 to 5 uA, 20 fixed-seed mismatch samples at each corner | at least 1.35 | 1.3856 | V | ss_cold sample 16 | 1.3856 | 1.41 | met on the schematic |
| Regulated output, highest over loads of 0.5 to 5 uA, 20 fixed-seed mismatch samples at each corner | at most 1.45 | 1.4111 | V | ff_hot sample 7 | 1.3859 | 1.4111 | met on the schematic |
| LDO loop phase margin over the load range | at least 45 | 94.391 | deg | ff_hot iload=0.5u | 94.391 | 109.95 | met on the schematic |
| Regulated output through a 3.1 us reader pulse at -8 dBm, lowest | at least 1.35 | 1.3869 | V | ff_hot iload=5u | 1.3869 | 1.3992 | met on the schematic |
| Regulated output through a 3.1 us reader pulse at -8 dBm, highest | at most 1.45 | 1.4161 | V | ff_hot iload=5u | 1.4029 | 1.4161 | met on the schematic |
| Rectified node at 0 dBm available with the logic unloaded | at most 1.95 | 1.9441 | V | ff_hot | 1.9293 | 1.9441 | met on the schematic |
| Rectified node held by the limiter and its bias at 300 uA, the rectifier's current at 0 dBm, 20 fixed-seed mismatch samples at each corner | at most 1.95 | 1.9013 | V | ff_hot sample 6 | 1.874 | 1.9013 | met on the schematic |
| Bias and regulator start-up, from the end of the supply ramp to a regulated output within 1.35 to 1.45 V | at most 100 | 48.708 | us | ss_cold tramp=1u | 0 | 48.708 | met on the schematic |
| Front-end quiescent current, logic unloaded, no data | at most 2 | 1.8965 | uA | tt | 1.8965 | 1.8965 | met on the schematic |
| Untrimmed comparator hysteresis on a 1.35 V rail, 40 fixed-seed mismatch samples | at least 20, at most 80 | 39.266 | mV | ss_cold sample 26 | 39.266 | 54.801 | met on the schematic |
| Reflection coefficient difference between data states at -8 dBm, \|G1 - G2\| | at least 0.2 | 0.33703 |  | ss_cold | 0.33703 | 0.35141 | met on the schematic |
| Reader symbols lost and backscatter symbols misread, whole front end at -8 dBm, typical | at most 0 | 0 | count | tt iload=5u | 0 | 0 | met on the schematic |
| Reader symbols lost and backscatter symbols misread, whole front end at -8 dBm | at most 0 | 0 | count | tt iload=5u | 0 | 0 | met on the schematic |
| Rectified output of the model against the transistors at -8 dBm, into 10 uA | at most 60 | 1.628 | mV | ff_hot | 0.941 | 1.628 | met on the schematic |
| Self-checking logic bench around the model, failed checks | at most 0 | 0 | count | tt | 0 | 0 | met |
| Reset test in Icarus, outputs unknown after reset | at most 0 | 0 | count | tt | 0 | 0 | met |
| Setup slack of the routed logic at the slow corner | at least 0 | 8.6684 | ns | tt | 8.6684 | 8.6684 | met |
| Hold slack of the routed logic at the slow corner | at least 0 | 0.2875 | ns | tt | 0.2875 | 0.2875 | met |
| Setup slack of the routed logic at the fast corner | at least 0 | 9.7519 | ns | tt | 9.7519 | 9.7519 | met |
| Hold slack of the routed logic at the fast corner | at least 0 | 0.0947 | ns | tt | 0.0947 | 0.0947 | met |
| Routing violations of the logic after detailed routing | at most 0 | 0 | count | tt | 0 | 0 | met |
| Rectified node held by the limiter at 300 uA, lowest over 20 fixed-seed mismatch samples at each corner | at least 1.65 | 1.874 | V | ss_cold sample 8 | 1.874 | 1.9013 | met on the schematic |
| Limiter loop phase margin at 100 and 300 uA of shunt current | at least 45 | 49.599 | deg | ss_cold ishunt=300u | 49.599 | 68.256 | met on the schematic |
| Regulated output as 0 dBm arrives on the biased front end, 0.5 uA load, lowest | at least 1.35 | 1.4006 | V | ss_cold | 1.4006 | 1.4016 | met on the schematic |
| Regulated output as 0 dBm arrives on the biased front end, 0.5 uA load, highest | at most 1.45 | 1.4047 | V | ff_hot | 1.4028 | 1.4047 | met on the schematic |
| Rectified node through the reader frame at -8 dBm, highest | at most 1.95 | 1.87 | V | tt iload=0.5u | 1.87 | 1.87 | met on the schematic |
| Restart from a store left at 0.65 V with the bias off, fed 15 uA, to a regulated output within 1.35 to 1.45 V | at most 200 | 77.442 | us | ss_cold restart=1 tramp=1u | 44.723 | 77.442 | met on the schematic |
| Regulated output from a vrec ramp of 10 and 30 us, highest, at the ends of the load range | at most 1.45 | 1.4017 | V | ff_hot iload=0.5u tramp=10u | 1.4002 | 1.4017 | met on the schematic |
| Regulated output from a vrec ramp of 1 and 100 us, 1 uA load, highest | at most 1.45 | 1.4016 | V | ff_hot tramp=1u | 1.4004 | 1.4016 | met on the schematic |
| Regulated output through a restart from a store left at 0.65 V, highest | at most 1.45 | 1.4015 | V | ff_hot restart=1 tramp=1u | 1.4006 | 1.4015 | met on the schematic |
| Largest voltage across any two terminals of a device of the modulator, rectifier or envdet at 0 dBm, both tx states | at most 1.95 | 1.9428 | V | ff_hot | 1.6998 | 1.9428 | met on the schematic |
| Untrimmed comparator hysteresis at ff, 70 C, 40 fixed-seed mismatch samples | at least 20, at most 80 | 41.667 | mV | ff_hot sample 26 | 41.667 | 58.114 | met on the schematic |
| Untrimmed comparator hysteresis at a common mode of 0.05 V, 40 fixed-seed mismatch samples | at least 20, at most 80 | 38.467 | mV | ss_cold vcm=0.05 sample 26 | 38.467 | 53.91 | met on the schematic |
| Front-end quiescent current with rx low, logic unloaded, no data | at most 2 | 1.8966 | uA | tt | 1.8966 | 1.8966 | met on the schematic |
| rx edges missed or added across a 12.5 us delimiter of 80% depth at 0 dBm, from CW | at most 0 | 0 | count | tt depth=0.8 pav_dbm=0 | 0 | 0 | met on the schematic |
| vdref above venv at the end of a 12.5 us delimiter of 80% depth at 0 dBm, at least three offset sigmas of the comparator | at least 10.5 | 64.302 | mV | ff_hot depth=0.8 pav_dbm=0 | 64.302 | 112.33 | met on the schematic |

The hysteresis rows are read with a 4.4 mV/us input ramp, so each figure
includes the comparator's decision delay at both trip points, and the
static hysteresis is lower.

- The whole front end, with its logic co-simulated, recovers the delimiter
  and both data-0 symbols and returns the FM0 reply correctly at tt,
  ss_cold and ff_hot, at 0.5 and 5 uA (errors 0 in all six frontend runs).
  At the end of the delimiter vdref sits 119.3 to 139.6 mV above venv, the
  store droops 33 to 75 mV per reader pulse, and its drift between the two
  data-0 symbols is 0.6 to 2.4 mV. The store starts the frame at 1.87 V and
  does not pass that level, so the frame's highest vrec is its start.
- At 0 dBm and 80% depth the delimiter bench counted no rx error at any
  corner, with vdref 64.3 (ff_hot) to 112.3 mV (ss_cold) above venv at the
  end of the delimiter.
- A clean-clone CI run of af89ad9 (be2735d's design; the commits between
  change documents and records only) printed the same table in 23.7 minutes
  of wall time and 151.4 CPU-minutes (user 8982.7 s and system 102.8 s, from
  `/usr/bin/time` around `.ci/run`) on an 8-core machine with nothing else
  running, 1.4 CPU-minutes over the project's budget of 150. The run of
  be2735d took 45.7 minutes and 201.9 CPU-minutes with 15 record runs at a
  lower priority beside it, so contention alone added about 50 CPU-minutes
  there. The clean-clone run of 5997de7, before the start-up's 12 overshoot
  runs, read 194.1 CPU-minutes with nothing else running; the gap to the
  run of af89ad9 was not traced.
- signoff/rectifier.toml holds the drawn core alone: zero DRC errors in both
  decks, an LVS match, rect_vout on the extracted netlist, and a planted
  layout fault that LVS refuses. revtag.toml plants a divider slip that
  ldo_vout_min catches, a limiter slip that iq catches and that moves the
  model's knee and quiescent load, and an FM0 slip that logic_bench catches.

## Blocks

| Cell | Ports | Function |
|---|---|---|
| rectifier | rfp rfn vrec vss | Three cross-coupled differential CMOS stages (nfet_01v8_lvt, pfet_01v8_lvt), MIM coupling; drawn in Magic and simulated from its extraction |
| limiter | vrec vref vss | 0.405 of vrec against vref in an nfet pair with a 2.2 Mohm load, driving a 100 um by 0.3 um NMOS shunt through a 1:100 diode mirror; self-biased from vrec |
| bias | vrec vss ibias_ldo ibias_comp | Subthreshold beta multiplier with a capacitive kick and a static start path that cuts itself off |
| ldo | vrec vref ibias vreg vss | NMOS-input OTA with an lvt mirror and lvt cascodes, PMOS pass device, one compensation capacitor into the cascode's source, pass gate tied to vrec by 1 pF and 1 Mohm, held off while the bias is off, 2:1 poly divider with 0.8 pF across its upper string |
| envdet | rfp rfn venv vdref vss | Small rectifier into two matched diodes: venv a share of one diode's output, vdref a share of a 15 pF hold node charged through the other and discharged in about 90 us |
| comp | inp inn ibias rx vreg vss | PMOS-input subthreshold comparator with a lightly degenerated cross-coupled load for hysteresis, deciding from 0.02 to 0.5 V of common mode; output stage against its own current sources, so it draws alike in both states |
| modulator | rfp rfn tx vrec vss | Four cap_var_lvt accumulation varactors in series across the port between two MIMs, gates at vrec/2, wells switched between vrec and 0 from tx by an inverter on vrec |
| revtag | rfp rfn vrec vreg vref tx rx vss | Top level in design/revtag.spice, with the 500 pF store and 100 pF on vreg |

Leaf cells are xschem schematics in design/, drawn with wires and the kit's
symbols, with the reason for each size beside its device. `make netlists`
writes their netlists into build/netlist/.

The rectifier core is drawn by one Magic script, layout/rectifier.tcl
(`make layout`), 32.0 um by 47.3 um, each stage as two mirrored halves with
the MIMs over the switches and deep n-well under the NMOS of stages 2 and 3.
signoff/rectifier.toml checks it alone (DRC in both decks, LVS, rect_vout on
the extracted netlist), and every bench of signoff/revtag.toml simulates its
extraction (capacitance only). The other cells are not drawn yet.

![rectifier core](doc/rectifier_layout.png)

doc/datasheet.rst is the IP's datasheet: pins, operating conditions, the
results, the main curves and the changes from the published design.

## Logic

The tag's logic is SystemVerilog in rtl/, one module a file, clocked at
2.56 MHz from the tag and reset by rst_n (asynchronous, active low). It runs
from vreg. rx_sync passes the comparator's output through two flops and a
filter that follows a new level only once it has held for 3 clocks (1.2 us).
pie_decoder times the filtered rx in clocks (Tari 6.25 us is 16 clocks) and
reports each symbol at the rising edge that ends it, 5 to 6 clocks after rx
rises.

| Symbol | Measured | Accepted |
|---|---|---|
| delimiter | low time | 20 to 40 clocks (7.8 to 15.6 us) |
| data-0 | rising edge to rising edge | 10 to 19 clocks |
| data-1 | rising edge to rising edge | 20 to 40 clocks |

Data symbols count only after a delimiter, and a period out of range or a
reset drops the frame until the next delimiter. fm0_encoder sends the reply
at a link frequency of 640 kHz (two clocks a half-symbol), MSB first,
followed by a dummy data-1 and with no preamble. tx rises exactly one clock
after the edge that samples reply_start high, and a reply of n bits leaves tx
low 4(n + 1) clocks after that. A reply_start during a reply is ignored.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 2.56 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| rx | in | 1 | comparator output, high while the carrier is up, asynchronous |
| reply_start | in | 1 | a pulse starts the reply |
| reply_data | in | 8 | reply, sent MSB first |
| reply_bits | in | 3 | number of bits to send, 0 for 8 |
| tx | out | 1 | reflection state, low at rest |
| symbol_valid | out | 1 | high for one clock per recovered symbol |
| symbol | out | 2 | 1 delimiter, 2 data-0, 3 data-1, 0 between symbols |

The logic goes through the kit's stock OpenROAD flow (sky130hd) from
flow/run.sh, timed at ss_n40C_1v35 and ff_n40C_1v56 with a 5% derate. In the
frontend bench it runs in Icarus inside ngspice (d_cosim): the encoder drives
tx and the synchroniser and decoder read rx.

## Model

model/revtag.sv is a real-number SystemVerilog model of the whole front end
for the chip's simulations, with real-valued ports for the available power,
the reader's envelope, the load, vrec and vreg, and logic ports for tx and
rx. It reads its parameters from a file that the model bench writes at each
corner from simulations of the blocks; model/revtag_tt.params is the typical
set, made by `make model_params`. The design notes (Model) give its
equations and how each parameter is extracted.

## Changes from the published design

- The rectified node is capped at 1.95 V by the 1.8 V devices, so the limiter
  clamps near 1.9 V instead of the published 2.6 V supply, and the
  rectifier's switches are low-threshold devices.
- The store is 500 pF so that 7 uA through a 3.1 us reader pulse droops it by
  about 43 mV.
- The limiter compares a divided vrec with vref instead of sensing with a
  device stack and an inverter, because a stack's knee moves with threshold,
  temperature and matching by more than the 1.6 to 1.95 V window allows.
- The LDO's divider is kit poly resistors instead of diode-connected PMOS,
  because a MOS divider's ratio moves with threshold and temperature, and the
  regulated window is only plus or minus 50 mV.
- The LDO keeps a two-stage error amplifier with one compensation capacitor
  instead of direct plus indirect Miller compensation. The capacitor runs from
  vreg into the OTA's cascode source rather than onto the pass gate, because
  a capacitor on the pass gate let vreg follow the store down through a
  reader pulse.
- The modulator's varactor is split into four in series, a quarter of the
  carrier across each, because the kit's cap_var_lvt stalls ngspice's
  transient when the carrier at 0 dBm sweeps it across the kink of its series
  resistance.

## Running it

The project needs `signoff`, the sign-off tool installed on these machines,
besides ngspice, xschem, Magic, Icarus Verilog, Verilator, OpenROAD with its
flow scripts (ORFS), Python 3 with NumPy and pytest (matplotlib for the
datasheet's curves), Tcl and make. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off.

```
make sim BENCH=frontend CORNER=tt     # the main job: the whole front end through a reader frame
make test                             # measurement tests (pytest)
```

`make signoff` runs every check of signoff/revtag.toml. CI (`.ci/run`) installs
what it uses, builds the netlists and the rectifier's layout, runs `make
test`, then `signoff run` on both configurations in signoff/ (revtag.toml and
rectifier.toml), prints signoff/pending and its own CPU time.

| Target | What it runs | Recorded in |
|---|---|---|
| `make netlists` | xschem netlists of the leaf cells into build/netlist/ | |
| `make layout` | the rectifier core from layout/rectifier.tcl into build/layout/ | |
| `make layout_png` | the extracted rectifier's GDS (`signoff extract`) drawn by KLayout | doc/rectifier_layout.png |
| `make sim BENCH=b CORNER=c` | one bench at one corner with `signoff sim` | |
| `make test` | measurement tests | |
| `make signoff` | every check of signoff/revtag.toml | README results |
| `make crossings` | each block's shortest bench at the eight crossings of records/records.toml (about 45 min on 5 cores with J=5) | doc/crossings.rst |
| `make wake` | the whole front end from an empty store at -8 dBm, 1 and 5 uA on vreg, at each corner (about an hour of CPU a run, 73 to 76 minutes beside up to 9 other record runs; one thread each, J=6 runs them side by side) | doc/design_notes.rst |
| `make model` | the model bench at tt, ss_cold and ff_hot | doc/design_notes.rst |
| `make model_params` | the model bench at tt, written to model/revtag_tt.params | model/revtag_tt.params |
| `make model_records` | on the model at tt: a power sweep from -14 to 0 dBm through the reader frame, the long command frame and the wake | doc/design_notes.rst |
| `make logic` | Verilator lint of rtl/ and the logic testbench around the model, into build/logic/ | |
| `make flow` | the logic through the stock OpenROAD flow, into build/flow/ | |
| `make frame_source` | the whole front end through the reader frame with tx from a source and rx decoded in Python, at tt | |
| `make long_frame` | the whole front end with its logic through a delimiter and 16 data-0 symbols at ss_cold (about 100 CPU-minutes on one thread) | doc/design_notes.rst |
| `make sensitivity` | rect on the extracted core from -17 to -7 dBm at each corner, finer near 1.6 V (about 2.5 CPU-hours; J sets the cores) | doc/design_notes.rst, doc/datasheet.rst |
| `make quiescent` | iq at vrec 1.8 V in both latch states and the modulator's supply current in both tx states, at each corner | doc/datasheet.rst |
| `make demod_records` | demod at -8, -4 and 0 dBm with 80, 90 and 100% depth and at -11 dBm with 90%, at each corner (about 10 to 20 CPU-minutes a run) | doc/design_notes.rst |
| `make vref_records` | knee and clamp at vref 0.714 V and ldo_dc at 0.686 and 0.714 V, at each corner | doc/design_notes.rst, doc/datasheet.rst |
| `make clamp_rail` | clamp's cold window (0 dBm onto a store at 1.75 V, bias off, vreg empty) run on for 70 us, to show where the clamp settles and whether the regulator reaches its window, at each corner (74 to 82 minutes a run beside a few other record runs, 143 to 148 beside 15 and a CI run) | doc/design_notes.rst |
| `make late_ref` | the whole front end from an empty store with vref ramped in after vrec passes 1 V, at 0 and -8 dBm at each corner (about 120 minutes a run at 0 dBm and 90 at -8 dBm beside a few other record runs, 175 to 179 and 154 to 156 beside 15 and a CI run) | doc/design_notes.rst |
| `make datasheet` | the datasheet's curves from the recorded runs in build/records, making any that is missing | doc/*.png |

## Benches

Benches are plain ngspice decks in bench/. Every RF bench includes the same
antenna (bench/antenna.inc: two half-sources around ground with Ra/2 and L/2
each, inductor Q 30, Ra 502 ohm and L 283.2 nH, matched at tt to the extracted
port) and the same wire-load estimates (bench/wires.inc).
Carrier figures come from steady-state transients read by a Fourier transform
at 915 MHz in measure/ (Python), which the tests check against known linear
loads simulated through the same antenna. The whole-circuit benches seed the
bias and the regulator from bench/seed.inc.

| Bench | What it runs | Figures |
|---|---|---|
| rect | extracted rectifier, envdet and modulator (tx low) with vrec held at fixed levels | vout at 10 uA, i_1v6_ua, port impedance |
| frontend | revtag with tag_logic in Icarus through d_cosim, through 2 us of CW, a 12.5 us delimiter, 2 data-0 PIE symbols and the logic's FM0 reply (1, 0), clocked load on vreg | errors, symbols_recovered, symbols_lost, symbols_added, symbols_wrong, tx_edges_wrong, vreg_min, vreg_max, vrec_max, vrec_droop_mv, vrec_drift_mv, delim_margin_mv |
| frontend_source (records) | the frontend frame with tx from a source and rx decoded in Python | errors, vreg_min, vreg_max, vrec_max |
| long_frame (records) | the frontend deck with a delimiter and 16 data-0 symbols, at ss_cold | errors and the frontend's other figures |
| model | extracted rectifier, envdet and modulator with vrec held, limiter, top cell, bias and ldo, comp (hyst), the model in Icarus, and the whole front end at the compared point | vrec_error_mv and the model's parameters |
| logic_bench | tag_logic around the model in Icarus: reader commands, replies read back from the reflection coefficient, resets; Verilator lint of rtl/ | failures, unknowns |
| logic_flow | tag_logic through the stock OpenROAD flow (sky130hd), timed at ss_n40C_1v35 and ff_n40C_1v56 with a 5% derate | setup and hold slack at each corner, route_violations |
| gamma | revtag, tx low then tx high | dgamma |
| stress | revtag at 0 dBm, vrec held at the corner's supply, tx low and high | largest terminal-pair voltage of the modulator's, rectifier's and envdet's devices |
| clamp | revtag at 0 dBm onto a store at 1.75 V with the bias off, then from the biased state | vrec_max, vrec_cold_peak, t_cold_peak_us, vreg_cold_end |
| onset | revtag at 0 dBm from the biased state, 0.5 uA on vreg | vreg_onset_min, vreg_onset_max |
| knee | limiter and bias, 300 uA fed into vrec, 20 mismatch samples | knee_v |
| limiter_loop | limiter with the store, closed-loop response from vref to the divider tap | pm_deg, gm_db |
| ldo_dc | bias and ldo, load 0.5 to 5 uA, 20 mismatch samples | vout_min, vout_max |
| ldo_loop | bias and ldo, closed-loop response from vref to the divider tap | pm_deg, gm_db |
| startup | revtag, vrec ramped from zero, or restarted from a store at 0.65 V fed 15 uA | t_ready_us, vreg_peak |
| iq | revtag, vrec held at vhold, no carrier, vreg free, both latch states | iq_ua, iq_rx_low_ua |
| hyst | comp biased from the bias cell on a slow triangle, 40 mismatch samples at ss_cold and at ff_hot, at 0.26 and 0.05 V of common mode | hyst_mv, offset_mv, delay_us |
| delimiter | envdet, comp and bias through the antenna with the rectifier and modulator on the port, store held, from settled CW levels through a 12.5 us delimiter and the carrier's return (0 dBm, 80% depth in its rows) | errors, margin_mv |
| mod_supply (records) | modulator alone, vrec held at vhold, both tx states | supply current |
| clamp_rail (records) | clamp with its cold window 70 us long | vrec_max, t_cold_rail_us, vreg_cold_in_window |
| late_ref (records) | revtag from an empty store, vref ramped in after vrec passes 1 V | vrec_peak, t_ready_us |
| demod (records) | envdet, comp and bias through the antenna across a delimiter and data-0 symbols | rx_errors, delim_margin_mv |
| wake (records) | revtag from an empty store at -8 dBm | t_wake_us, vreg_peak |
