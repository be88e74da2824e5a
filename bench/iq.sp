iq: front-end quiescent current with vrec held, no carrier, logic unloaded
.param pav_dbm = -8

.include bench/antenna.inc
.include bench/wires.inc
.include design/revtag.spice

xtag rfp rfn vrec vreg vref tx rx 0 revtag
venvelope env 0 0
vsupply vrec 0 {vdd}
vref_source vref_drive 0 0.7
rref vref_drive vref 1meg
vtx tx 0 0
crx rx 0 5f

.ic v(vreg)=1.4
* only what the measurements read, to keep the run's memory small
.save v(vreg) i(vsupply)
.tran 50n 50u 0 50n

.control
run
meas tran supply_avg avg i(vsupply) from=30u to=50u
meas tran supply_early avg i(vsupply) from=10u to=30u
let quiescent = -supply_avg*1e6
let settling = (supply_early - supply_avg)*1e6
echo "iq_ua = $&quiescent"
echo "iq_settling_ua = $&settling"
.endc
.end
