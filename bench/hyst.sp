hyst: comparator trip points on a slow triangle
.param vreg=1.4
.param ibias_nominal=80n
.param vcm=0.26 span=0.1

* SUPPLY AND BIAS
* The bias cell is replaced by an ideal sink of its nominal output current.
vsupply vreg 0 {vreg}
isink ibias 0 {ibias_nominal}

* INPUTS
* inn sits at vdref of envdet at -8 dBm, behind its divider and capacitor.
* inp starts 100 mV above inn, so the latch starts with rx high, then
* falls and rises through both trip points at 4.4 mV/us.
vref_in ref_src 0 {vcm}
rref ref_src inn 1meg
cref inn 0 1p
vtriangle tri_src 0 pwl(0 {vcm+span} 5u {vcm+span} 50u {vcm-span} 95u {vcm+span} 100u {vcm+span})
rtriangle tri_src inp 500k

* DEVICE UNDER TEST
xdut inp inn ibias rx vreg 0 comp

* LOGIC LOAD
xload_n rx_b rx 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
xload_p rx_b rx vreg vreg sky130_fd_pr__pfet_01v8 W=1 L=0.15
cwire rx 0 5f

.save v(inp) v(inn) v(rx) v(vreg)
.tran 10n 100u

.control
run
let half = v(vreg)[0]/2
meas tran t_trip_low when v(rx)=$&half fall=1 from=5u
meas tran t_trip_high when v(rx)=$&half rise=1 from=5u
meas tran v_trip_low find v(inp) at=t_trip_low
meas tran v_trip_high find v(inp) at=t_trip_high
let hyst = (v_trip_high - v_trip_low)*1000
echo "hyst_mv = $&hyst"
.endc
.end
