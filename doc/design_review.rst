Design review findings
======================

The plan was reviewed before design work, and a second reading of the plan
added four cases (R1 to R4). Each finding below states the failing case as it
was worked out on paper, what the design does about it, and which bench or run
shows it. A bench named here runs in CI through ``signoff run`` unless the
entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - ss_cold, -8 dBm, 5 uA: a run of data-0 symbols returns 31.5 pC a
       symbol from a rectifier rated at 10 uA but the load takes 43.8 pC, so
       vrec walks down about 40 mV a symbol.
     - serious
     - Rectifier sized for 14 uA at 1.6 V at the worst corner, store
       500 pF, frame of 12 data-0 symbols after the CW lead-in.
     - frontend (main, pulse_vreg_min), vrec drift printed; rect prints
       ``i_1v6_ua``.
   * - DR2
     - A bare diode stack drifts about 6 mV/K, 400 mV over 0 to 70 C
       against a 300 mV window.
     - serious
     - PTAT current from the bias through a poly resistor in the stack.
     - clamp at every corner, iq at tt.
   * - DR3
     - PMOS input pairs lose headroom: the comparator at the envelope's
       common mode, the LDO's OTA at vref 0.70 V.
     - serious
     - NMOS-input OTA in the LDO; envdet keeps venv at or below 0.5 V.
     - ldo_dc at every corner, hyst at the envdet common mode.
   * - DR4
     - The logic's 2 pC per clock edge dips a 20 pF rail by 98 mV.
     - serious
     - 100 pF on vreg; the frontend bench loads vreg with a 2.56 MHz train.
     - frontend (pulse_vreg_min, pulse_vreg_max).
   * - DR5
     - Charging the varactor's bias node from vreg pulls vreg down by up to
       150 mV at each rising edge of tx.
     - serious
     - The modulator's driver runs on vrec through a level shifter.
     - frontend's backscatter window, vreg minimum over the frame.
   * - DR6
     - With Cc 1 pF and 20 pF out, the LDO has 37 degrees at ff_hot and
       0.5 uA.
     - serious
     - 100 pF out, Cc sized on paper at ff_hot and 0.5 uA (design notes).
     - ldo_loop at every corner, at 0.5, 1.5 and 5 uA.
   * - DR7
     - The rect bench held the rectifier alone, a port detuned from the one
       the antenna was matched to.
     - serious
     - One antenna file for every RF bench, and rect holds the whole loaded
       port.
     - rect and frontend both print the port impedance from the Fourier
       measurement.
   * - DR8
     - With vdref equal to the average of venv, rx rests on the hysteresis
       alone and about 8% of parts see a pulse that is not there.
     - minor
     - vdref sits 30 to 40 mV below the average of venv.
     - frontend's CW lead-in counts added pulses; hyst with 40 samples.
   * - DR9
     - The CPU estimates contradicted each other.
     - minor
     - Time step set by a recorded convergence test, frontend CPU time
       measured.
     - README records the CPU time of one frontend run and CI's wall time.
   * - DR10
     - A 12.5 us delimiter droops a 300 pF store by 292 mV.
     - noted
     - 500 pF store; the long frame is a recorded make target.
     - Not built yet (listed in signoff/pending).
   * - R1
     - The limiter clamps below the voltage at which the bias starts, so
       the tag never wakes from an empty store at -8 dBm.
     - serious
     - The limiter's knee with no bias current is kept above the bias's
       start voltage and below 1.95 V (limiter I-V in the design notes).
     - Not built yet: a run from an empty store at -8 dBm, loaded, at every
       corner (listed in signoff/pending).
   * - R2
     - The clamp run ends before the PTAT current has raised the knee.
     - serious
     - clamp runs two windows: 15 us from an empty store, then 8 us from vrec
       held at 1.8 V with the bias and its PTAT current settled in the
       operating point. It prints the higher peak only if vrec moved under
       5 mV over the last 3 us and ripples under 20 mV.
     - clamp at every corner.
   * - R3
     - A short rect run from a precharged store reports the precharge.
     - serious
     - rect holds vrec at fixed levels, waits for the cycle-averaged
       current to settle, and interpolates the level at 10 uA.
     - rect at every corner.
   * - R4
     - A gain stage ahead of the limiter's shunt forms a loop with the
       store that may ring with 5 degrees of margin.
     - serious
     - The limiter has no gain stage: a 20:1 mirror of the sensing diode's
       current drives the shunt's gate through a resistor. Cut at the shunt
       gate, the loop showed 93 to 140 degrees at 100 and 300 uA in scratch
       runs (design notes). clamp refuses a rippling vrec.
     - clamp at every corner; a loop-gain bench for the limiter is not built
       yet (listed in signoff/pending).

Second round
------------

The second round was held on the first cut as built, with its netlists,
benches and a clean-clone CI run. Each finding was checked by a scratch
simulation, by the CI run's figures or by reading the deck it names. Rows
named below are the specification's (locked) or the project's own in
signoff/revtag.toml; both run in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - The shunt's gate was driven through 23 Mohm, so at 0 dBm vrec peaked
       at 2.04 to 2.07 V before the shunt took the current, and at -8 dBm
       the store drooped 180 to 200 mV per 3.1 us pulse.
     - serious
     - The limiter now compares a divided vrec with vref in a pair with a
       2.2 Mohm load, whose drain drives a small pfet into a diode that is
       1:100 of the shunt, so the shunt's gate is a low-impedance node both
       ways. The divider carries MIMs in its ratio so the tap follows a fast
       rise.
     - clamp (locked row) at every corner; limiter_loop (project row
       limiter_pm, 100 and 300 uA); frontend prints vrec_max (project row
       frame_vrec_max) and vrec_droop_mv.
   * - S2
     - The inversion-mode varactor's oxide saw 2.5 to 2.9 V and its drivers
       2.0 to 2.6 V.
     - serious
     - Four cap_var_lvt accumulation varactors in series across the port,
       gates at vrec/2 through resistors, wells switched between vrec and 0
       through resistors by one inverter on vrec. Each varactor sees a quarter
       of the carrier, and no device of the modulator sees more than vrec.
     - stress at every corner (project row stress_max: the largest
       terminal-pair voltage over the modulator's, rectifier's and envdet's
       devices at 0 dBm, both tx states); gamma (locked row gamma_diff).
   * - S3
     - Through a 12.5 us delimiter venv and vdref both decayed to about
       1 mV, leaving rx on the hysteresis alone.
     - serious
     - A switch gated by the rectified envelope opens vdref's charging path
       when the carrier falls, so vdref charges through a short path with
       carrier and decays through a long one without. The frontend frame now
       starts with a 12.5 us delimiter after the CW lead-in. Open at
       0 dBm: the demod record there reads vdref 24.6 mV below venv at
       ff_hot, with 3 rx errors, because the carrier's residue holds venv
       up (signoff/pending, delimiter_0dbm).
     - frontend (locked rows main_tt and main) at every corner, which also
       prints delim_margin_mv; the demod record (records/records.toml).
   * - S4
     - From a store left at 0.65 V the bias's kick reached only 0.2 V and
       the bias never started at tt or ss_cold.
     - serious
     - A static start path: a chain of 32 long lvt pfets feeds a node that
       pulls the core's PMOS gates down while the core is off, and a copy of
       the core's NMOS diode cuts the chain once it runs (about 15 nA left at
       tt). The new limiter has no knee below the bias's start voltage.
     - startup with restart = 1 (project row startup_restart) at every
       corner; `make wake` from an empty store.
   * - S5
     - No run showed the tag waking from an empty store at -8 dBm at ss_cold
       or ff_hot.
     - minor
     - None needed in the circuit; the run is recorded.
     - `make wake` (bench wake in records/records.toml), recorded in the
       design notes.
   * - S6
     - The pass device cannot sink, so a fast rise of vrec at 0 dBm onset
       with 0.5 uA could lift vreg.
     - noted
     - None in the circuit. The onset bench first read 1.452 V at ff_hot,
       but that came from the bench: its operating point left the envelope
       nodes at zero, the comparator between its states and its output
       stage drawing about 7 uA, which stopped when the carrier came. With
       the envelope nodes at their -8 dBm levels vreg stays within 1.403 to
       1.411 V.
     - onset (project rows onset_vreg_min and onset_vreg_max) at every
       corner.
   * - S7
     - startup could pass a regulator that never became ready; iq held vreg
       in the operating point; ldo_dc and ldo_loop reached their operating
       point only through the transient fallback; ldo_loop printed no gain
       margin; the README's table broke on the pipes of abs(G1 - G2).
     - serious
     - startup stops at tramp plus 200 us and prints an error when vreg ends
       outside its window. iq seeds vreg and reads a transient with vreg
       free. ldo_dc and ldo_loop seed every node and try source and gmin
       stepping before giving up, with no transient fallback. ldo_loop prints
       gm_db. The README escapes the pipes.
     - startup, iq, ldo_dc and ldo_loop at every corner.
   * - S8
     - The LDO's offset (8.9 mV sigma at vreg) used more than its 20 mV DC
       budget at 3 sigma.
     - minor
     - Input pair and mirror grown to 4 um by 8 um, for 5.2 to 5.6 mV sigma.
     - ldo_dc with 20 samples at each corner (locked rows
       ldo_vout_min_mismatch and ldo_vout_max_mismatch).
   * - S9
     - The hysteresis spread was 25.4 to 53.8 mV over 40 samples at
       ss_cold on an ideal 80 nA bias.
     - minor
     - Bias from the bias cell; a pfet_01v8_lvt pair of 16 um by 2 um, a
       degenerated latch load of equal unit fingers and a tail of three times
       the bias: 41.9 to 52.4 mV over the 40 samples at ss_cold, offset sigma
       3.2 mV, delay at most 0.32 us. The crossings then showed 16.4 mV at
       ff, 70 C with res high, from too little drain headroom on the pair;
       the load's source resistors were halved, for 38.4 to 55.0 mV at
       ss_cold, offset sigma 3.5 mV, delay at most 0.34 us.
     - hyst with 40 samples at ss_cold (locked row comp_hyst) and at ff_hot
       (project row comp_hyst_ff_hot), which also prints offset_mv and
       delay_us; `make crossings`.
   * - S10
     - The schematics were label grids written by a script.
     - serious
     - Every leaf cell is drawn in xschem with wires and the kit's symbols,
       with the reason for each size beside it; the writer is deleted. The
       redrawn rectifier matches the old netlist uniquely in Netgen, and the
       LDO matches with only its resized pair and mirror differing (design
       notes).
     - `make netlists` and every bench.
   * - S11
     - The knee rested on about 50 nA of PTAT current through 22 Mohm, and
       spread from 1.70 to 2.13 V over 60 mismatch samples.
     - serious
     - The knee rests on vref and the ratio of two strings of one resistor,
       with a 4 um by 4 um pair: 1.892 to 1.915 V over the same 60 samples
       (knee bench).
     - knee with 20 samples at each corner (locked row clamp_mismatch and
       project row knee_floor_mismatch).

Third round
-----------

The third round was held on the design after corners, mismatch and the
drawn core, with a clean-clone CI run. Each case was checked by a scratch
``signoff sim`` run of the project's own benches, by the CI run's waveforms
or by reading the netlist. Rows named below are the specification's (locked)
or the project's own in signoff/revtag.toml; both run in CI. Records run
outside CI through records/records.toml or a make target.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - At the standard's 80% depth and 0 dBm the residue keeps half the
       port's CW swing, and vdref, charged through a switch that the residue
       kept on, fell under venv within the delimiter: -30.4, -38.9 and
       -27.0 mV with 3, 3 and 6 rx errors at tt, ss_cold and ff_hot.
     - serious
     - vdref is 0.32 of a 15 pF hold node charged through a diode and
       discharged only by its 6 Mohm divider, and a matched diode feeds
       venv, so vdref is 0.72 to 0.79 of venv from -14 to 0 dBm. The clamp
       device on venv is gone. The design notes' 0.092 V for venv under the
       residue at -8 dBm had no run behind it and is replaced by measured
       figures.
     - delimiter at every corner (project rows delim_errors and
       delim_margin at 0 dBm, 80%); the demod record, all 30 runs of
       `make demod_records` on this design (2026-12-24): no rx error, and
       vdref at least 42.6 mV above venv at the delimiter's end (ff_hot,
       -4 dBm, 80%) (design notes, Demodulator).
   * - T2
     - clamp's empty-store window ended with vrec still rising, so the
       locked row read the biased window alone and the turn-on was in no
       0 dBm run.
     - minor
     - clamp now starts the carrier on a cold store at 1.75 V, just below
       the knee, with the bias off and vreg empty, and prints the peak of
       that window and its time; vrec_max is the larger of both windows.
       The first clamp_rail record (cold window run to 70 us, 2026-12-24)
       found vreg following the store to about 1.85 V, because nothing held
       the PMOS pass device off while the bias started. The regulator now
       has a hold-off on its bias input and a 150 nA tail on 7.2 pF of Cc.
       The record made again on 2026-12-25 on the present regulator put
       vrec's peak at 1.9293 to 1.9441 V, about 1 us after the carrier's
       start, with the clamp settled, and vreg in its window from 28.0 to
       51.4 us at every corner (design notes, Limiter;
       doc/attempts/clamp_regulator_window-2.rst).
     - clamp at every corner (locked row clamp); `make clamp_rail` runs
       the cold window for 70 us (project rows clamp_rail_vrec and
       clamp_rail_window, met).
   * - T3
     - The knee moves 2.14 V per volt of vref, so vref 2% high took the
       worst of 60 knee samples to 1.944 V, and with vref late the limiter
       alone holds vrec at 1.39 to 1.63 V with vreg at zero.
     - serious
     - The limiter's divider was moved twice (R1 1944, then 1925, then
       1912 um) to lower the knee by about 20 mV. Every row held for vref
       from 0.686 to 0.714 V (knee, clamp and ldo_dc records at both ends)
       until the regulator's hold-off; since then the clamp at ff_hot reads
       1.9690 V at 0.714 V, so every row holds from 0.686 to 0.700 V, the
       ends that were run (datasheet, Reference).
       The start-up with a late reference first reached a regulated vreg
       only by 115.4 us at ss_cold and 0 dBm (late_ref record on 09f497d),
       because vreg slewed at the OTA's 100 nA tail over 10 pF. With a
       150 nA tail on 7.2 pF the record made again on 2026-12-25 reached
       vrec's clamp with no overshoot and a regulated vreg by 43.0 to
       72.9 us at 0 dBm and 44.4 to 63.0 us at -8 dBm at every corner
       (doc/attempts/late_ref-2.rst); on the present regulator by 48.7 to
       78.0 us and 52.8 to 68.9 us (design notes, Limiter).
     - knee with 20 samples at each corner (locked row clamp_mismatch,
       project row knee_floor_mismatch); `make vref_records`; `make
       late_ref` (project rows late_ref_vrec and late_ref_ready, met).
   * - T4
     - At 0.05 V of common mode the input pair left saturation at ff,
       70 C, and the hysteresis over 40 samples fell to 0.98 to 10.6 mV.
     - serious
     - Input pair 8 um by 4 um, latch loads of 2 um by 1 um fingers (3:2)
       with light source degeneration (gm R about 0.5), which leave 0.17 V
       of drain headroom before the trip at 0.05 V. Hysteresis 38.5 to
       53.5 mV at ss_cold and 38.7 to 53.9 mV at ff_hot there, offset sigma
       3.15 to 3.18 mV.
     - hyst with 40 samples (project row comp_hyst_low_cm at 0.05 V,
       ss_cold and ff_hot; locked row comp_hyst and project row
       comp_hyst_ff_hot at 0.26 V).
   * - T5
     - The class-A output stage drew 0.24 uA more with rx low (iq 1.886
       against 1.648 uA at tt).
     - minor
     - Each side of the latch drives one load finger against its own
       40 nA source from the comparator's bias, so exactly one branch
       conducts in either state.
     - iq in both latch states (locked row iq, project row iq_rx_low).
   * - T6
     - iq held vrec at the corner's supply, so at ff_hot (1.95 V) the shunt
       conducted and the current read about 1 mA.
     - minor
     - iq takes the held level as vhold, and the datasheet's table holds
       vrec at 1.8 V at every corner.
     - iq; `make quiescent`.
   * - T7
     - The modulator's ibias and vreg ports reached no device and the bias
       cell fed a floating node.
     - noted
     - Ports and the bias branch removed; the modulator's supply current
       in both tx states is printed. The texts of the comparator, bias,
       modulator, envdet and limiter drawings were moved clear of the
       devices and inside the sheet.
     - mod_supply (records/records.toml), `make quiescent`; gamma and rect.
   * - T8
     - A store charged at -8 dBm ran vreg to 1.567 V at ff_hot, because
       the divider's tap lagged vreg by about 1.1 us.
     - serious
     - 0.8 pF across the divider's upper string, lvt mirror.
     - startup_vreg_peak rows, wake_vreg_peak record.
