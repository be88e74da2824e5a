iq: front-end quiescent current with vrec held, no carrier, logic unloaded
.param pav_dbm = -8
.param vhold = {vdd}
.param rx_low = 0

.include bench/antenna.inc
.include bench/wires.inc
.include design/revtag.spice

xtag rfp rfn vrec vreg vref tx rx 0 revtag
venvelope env 0 0
vsupply vrec 0 {vhold}
vref_source vref_drive 0 0.7
rref vref_drive vref 1meg
vtx tx 0 0
crx rx 0 5f

* STARTING STATE
* vreg, the bias and the regulator are only seeded, so the operating point is their own and vreg is
* free from the first step. With no carrier the comparator's inputs are equal and its latch would
* rest wherever the solver put it, so it is set: rx high first (the state a CW lead-in leaves), then
* rx low (the state during a reader pulse) in a second run of the same deck.
.param vstore = {vhold}
.include bench/seed.inc
.ic v(xtag.xcomp.x1)={0.5*rx_low} v(xtag.xcomp.x2)={0.5 - 0.5*rx_low}

* only what the measurements read, to keep the run's memory small
.save v(vreg) v(rx) i(vsupply)
.tran 50n 50u 0 50n

.control
* RX HIGH
run
let last = length(time) - 1
let vreg_end = v(vreg)[last]
let rx_end = v(rx)[last]
meas tran supply_avg avg i(vsupply) from=30u to=50u
meas tran supply_early avg i(vsupply) from=10u to=30u
let quiescent = -supply_avg*1e6
let settling = (supply_early - supply_avg)*1e6
set vreg_high = $&vreg_end
set rx_high_end = $&rx_end
set iq_high = $&quiescent
set settling_high = $&settling

* RX LOW
alterparam rx_low = 1
reset
run
let last = length(time) - 1
let vreg_end = v(vreg)[last]
let rx_end = v(rx)[last]
meas tran supply_avg avg i(vsupply) from=30u to=50u
meas tran supply_early avg i(vsupply) from=10u to=30u
let quiescent = -supply_avg*1e6
let settling = (supply_early - supply_avg)*1e6
set vreg_low = $&vreg_end
set rx_low_end = $&rx_end
set iq_low = $&quiescent
set settling_low = $&settling

if ($vreg_high lt 1.35) or ($vreg_high gt 1.45) or ($vreg_low lt 1.35) or ($vreg_low gt 1.45)
  echo "error: vreg ends at $vreg_high V (rx high) and $vreg_low V (rx low), outside 1.35 to 1.45 V, so the front end is not in its quiescent state"
else
  if ($rx_high_end lt 1.2) or ($rx_low_end gt 0.2)
    echo "error: rx ends at $rx_high_end V and $rx_low_end V, so the latch did not hold the state it was set to"
  else
    echo "iq_ua = $iq_high"
    echo "iq_settling_ua = $settling_high"
    echo "iq_rx_low_ua = $iq_low"
    echo "iq_rx_low_settling_ua = $settling_low"
    echo "rx_end_v = $rx_high_end"
    echo "rx_low_end_v = $rx_low_end"
  end
end
.endc
.end
