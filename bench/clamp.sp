clamp: whole front end at 0 dBm, from a cold store below the knee and with the bias running, logic unloaded
.param pav_dbm = 0
.param vref_v = 0.7
.param cold = 1
.param vrec_start = 1.75
.param vstore = 1.8
.param tcold = 7u

.include bench/antenna.inc
.include bench/wires.inc
.include design/revtag.spice

xtag rfp rfn vrec vreg vref tx rx 0 revtag
venvelope env 0 1
vref_source vref_drive 0 {vref_v}
rref vref_drive vref 1meg
vtx tx 0 0
crx rx 0 5f

* COLD START
* With cold = 1 switches hold the bias core off in the operating point (its diode and start node
* at zero, its PMOS gates at the store) and vreg at ground, and let go 2 ns into the run. With
* cold = 0 they stay open and the operating point is free, from the seeds alone. Fixing the
* bias nodes by .ic in the biased case instead left vreg climbing to 1.7 V at ss_cold.
vhold hold 0 pwl(0 {cold} 1n {cold} 2n 0)
shold vreg 0 hold 0 cold_hold
sdiode xtag.xbias.nd 0 hold 0 cold_hold
sstart xtag.xbias.start 0 hold 0 cold_hold
sgates xtag.xbias.nk vrec hold 0 cold_hold
.model cold_hold sw vt=0.5 vh=0.1 ron=10 roff=1e13

.include bench/seed.inc
.ic v(vrec)={vrec_start}
* only what the measurements read, to keep the run's memory small
.save v(vrec) v(vreg)
.tran 10n {tcold} 0 50p

.control
* COLD STORE
* The carrier meets a store at 1.75 V, just below the knee, while the bias starts and the
* regulator's pass device charges vreg from the store. The clamp must have settled by the
* end of the window.
run
let last = length(time) - 1
let t_end = time[last]
let t_settle = t_end - 2u
meas tran peak_cold max v(vrec)
let near_peak = peak_cold - 1e-4
meas tran t_peak when v(vrec)=$&near_peak rise=1
meas tran cold_earlier find v(vrec) at=$&t_settle
let cold_latest = v(vrec)[last]
let cold_vreg = v(vreg)[last]
let cold_creep = (cold_latest - cold_earlier)*1000
let t_peak_cold = t_peak*1e6
set cold_peak = "$&peak_cold"
set cold_creep = "$&cold_creep"
echo "vrec_cold_peak = $&peak_cold"
echo "t_cold_peak_us = $&t_peak_cold"
echo "vrec_cold_end = $&cold_latest"
echo "vrec_cold_creep_mv = $&cold_creep"
echo "vreg_cold_end = $&cold_vreg"
* the regulator: the last time vreg was outside 1.35 to 1.45 V, and whether it ended inside
let rail_out = (v(vreg) lt 1.35) or (v(vreg) gt 1.45)
let t_rail = vecmax(time*rail_out)*1e6
let rail_in = 1 - rail_out[last]
echo "t_cold_rail_us = $&t_rail"
echo "vreg_cold_in_window = $&rail_in"

* BIAS RUNNING
* The operating point holds vrec at 1.8 V with the bias and regulator running,
* as after a carrier at -8 dBm, and the carrier then starts at 0 dBm.
alterparam cold = 0
alterparam vrec_start = 1.8
reset
tran 10n 6u 0 50p
meas tran peak_biased max v(vrec)
meas tran late_high max v(vrec) from=4u to=6u
meas tran late_low min v(vrec) from=4u to=6u
meas tran earlier find v(vrec) at=3u
meas tran latest find v(vrec) at=6u
meas tran rail_end find v(vreg) at=6u
let ripple = (late_high - late_low)*1000
let creep = (latest - earlier)*1000
echo "vrec_biased_peak = $&peak_biased"
echo "vrec_ripple_mv = $&ripple"
echo "vrec_creep_mv = $&creep"
echo "vreg_biased = $&rail_end"

let peak = peak_biased
let first_peak = $cold_peak
if first_peak > peak
  let peak = first_peak
end
let first_creep = $cold_creep

* A clamp still rising or ringing has not shown its final level
if abs(first_creep) > 5
  echo "error: vrec still moving at the end of the cold window"
else
  if abs(creep) > 5
    echo "error: vrec still moving at the end of the biased window"
  else
    if ripple > 20
      echo "error: vrec ripples at the end of the biased window"
    else
      echo "vrec_max = $&peak"
    end
  end
end
.endc
.end
