model supply: load that the front end puts on vrec with no carrier, and the store's capacitance
.param vstore = 1.8

.include bench/wires.inc
.include design/revtag.spice

* The port is shorted, so every current on vrec is the limiter's, the bias's and the regulator's.
xtag rfp rfn vrec vreg vref tx rx 0 revtag
vshort_p rfp 0 0
vshort_n rfn 0 0
vref_source vref_drive 0 0.7
rref vref_drive vref 1meg
vtx tx 0 0
crx rx 0 5f

* HELD STORE
* The held level gives the quiescent load, and a ramp of 20 mV in 20 ns the store's capacitance.
vhold vrec 0 pwl(0 {vstore} 100n {vstore} 120n {vstore + 0.02} 200n {vstore + 0.02})

.include bench/seed.inc

.control
tran 0.1n 200n
meas tran before avg i(vhold) from=60n to=100n
meas tran during avg i(vhold) from=105n to=115n
meas tran rail find v(vreg) at=100n
let load = -before
let store = (before - during)/(0.02/20n)
echo "load_a = $&load"
let held = v(vrec)[0]
echo "vstore_v = $&held"
echo "vreg_v = $&rail"
echo "store_f = $&store"
.endc
.end
