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
