hyst: comparator trip points, offset and delay, biased from the bias cell
.param vreg=1.4
.param vcm=0.26 span=0.1 overdrive=50m

* SUPPLIES AND BIAS
* The bias cell runs from the held store. Its LDO output ends on its mirror's gate level.
vstore vrec 0 {vdd}
vsupply vreg 0 {vreg}
xbias vrec 0 ibias_ldo ibias bias
vldo_mirror ibias_ldo 0 0.6
.nodeset v(xbias.nd)=0.47 v(xbias.nk)=1.4

* INPUTS
* inn sits at vdref of envdet at -8 dBm, behind its divider and capacitor.
* inp starts 100 mV above inn, so the latch starts with rx high, then
* falls and rises through both trip points at 4.4 mV/us. Two steps of
* 50 mV overdrive past inn follow for the delay.
vref_in ref_src 0 {vcm}
rref ref_src inn 1meg
cref inn 0 1p
vtriangle tri_src 0 pwl(0 {vcm+span} 5u {vcm+span} 50u {vcm-span} 95u {vcm+span} 100u {vcm+span}
+ 100.01u {vcm-overdrive} 110u {vcm-overdrive} 110.01u {vcm+overdrive} 120u {vcm+overdrive})
rtriangle tri_src inp 500k

* DEVICE UNDER TEST
xdut inp inn ibias rx vreg 0 comp

* LOGIC LOAD
xload_n rx_b rx 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
xload_p rx_b rx vreg vreg sky130_fd_pr__pfet_01v8 W=1 L=0.15
cwire rx 0 5f

.save v(inp) v(inn) v(rx) v(vreg)
.tran 10n 120u

.control
run
let half = v(vreg)[0]/2
meas tran t_trip_low when v(rx)=$&half fall=1 from=5u to=100u
meas tran t_trip_high when v(rx)=$&half rise=1 from=5u to=100u
meas tran v_trip_low find v(inp) at=t_trip_low
meas tran v_trip_high find v(inp) at=t_trip_high
meas tran v_inn find v(inn) at=t_trip_low
meas tran t_in_fall when v(inp)=v(inn) fall=1 from=100u
meas tran t_rx_fall when v(rx)=$&half fall=1 from=100u
meas tran t_in_rise when v(inp)=v(inn) rise=1 from=110u
meas tran t_rx_rise when v(rx)=$&half rise=1 from=110u
let hyst = (v_trip_high - v_trip_low)*1000
let offset = ((v_trip_high + v_trip_low)/2 - v_inn)*1000
let delay = max(t_rx_fall - t_in_fall, t_rx_rise - t_in_rise)*1e6
echo "hyst_mv = $&hyst"
echo "offset_mv = $&offset"
echo "delay_us = $&delay"
.endc
.end
