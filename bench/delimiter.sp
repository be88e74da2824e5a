delimiter: envelope detector and comparator from the antenna through one delimiter from CW
.param pav_dbm = 0
.param depth = 0.8
* Restated from antenna.inc, because signoff checks that the deck itself uses pav_dbm
.param pav = {1e-3*pwr(10,pav_dbm/10)}

* FRAME
* CW, one delimiter and the carrier's return. Times are the 50% points of the envelope.
.param lead_in = 1u delimiter = 12.5u edge = 0.5u tail = 1.5u
.param delimiter_end = {lead_in + delimiter}
.param low = {1 - depth}
.param depth_used = {depth}
.csparam lead_in = {lead_in}
.csparam delimiter_end = {delimiter_end}
.csparam edge = {edge}
.csparam tail = {tail}
.csparam vreg = {vreg}

.include bench/antenna.inc
.include bench/wires.inc

* RF PORT
xrect rfp rfn vrec 0 rectifier
xenv rfp rfn venv vdref 0 envdet
xmod rfp rfn tx vrec 0 modulator

* DEMODULATOR
xbias vrec 0 ibias_ldo ibias_comp bias
xcomp venv vdref ibias_comp rx vreg 0 comp

* SUPPLIES
* The store and the regulated rail are held. The bias output that feeds the LDO ends on
* its mirror's gate level.
vstore vrec 0 {vdd}
vregulated vreg 0 {vreg}
vldo_mirror ibias_ldo 0 0.6
vtx tx_drive 0 0
rtx tx_drive tx 5k

* LOGIC LOAD
xload_n rx_b rx 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
xload_p rx_b rx vreg vreg sky130_fd_pr__pfet_01v8 W=1 L=0.15
cwire_rx rx 0 5f

* CARRIER ENVELOPE
venvelope env 0 pwl(0 1 {lead_in - edge/2} 1 {lead_in + edge/2} {low}
+ {delimiter_end - edge/2} {low} {delimiter_end + edge/2} 1)

* START STATE
* The latch starts with rx high and the envelope nodes at their CW levels. peak settles in
* several microseconds, so short runs of CW alone find its level first: each measures the
* slope of peak, and the next starts where the last two slopes extrapolate to zero. Each
* run ends before the envelope first falls. The latch's nodes and rx also start each run
* where the last one left them: from x2 at 0.4 V alone, the output stage began low at
* ss_cold and rx rose 0.3 us into the frame.
.param vrect_start = 1 fast_start = 0.8 peak_start = 0.75 venv_start = 0.3 vdref_start = 0.25
.param x1_start = 0 x2_start = 0.4 out_start = 0 rx_start = {vreg}
.nodeset v(xbias.nd)=0.47 v(xbias.nk)=1.4
.ic v(xcomp.x1)={x1_start} v(xcomp.x2)={x2_start} v(xcomp.net7)={out_start} v(rx)={rx_start}
+ v(xenv.vrect)={vrect_start} v(xenv.fast)={fast_start}
+ v(xenv.peak)={peak_start} v(venv)={venv_start} v(vdref)={vdref_start}

.save v(env) v(venv) v(vdref) v(rx) v(vreg) v(xenv.vrect) v(xenv.fast) v(xenv.peak)
+ v(xcomp.x1) v(xcomp.x2) v(xcomp.net7)
.tran 10n 16u 0 50p

.control
* CW LEVELS
let frame_end = delimiter_end + tail
let pass = 0
let peak_level = 0
let slope = 0
while pass < 5
  reset
  tran 10n 0.5u 0 50p
  meas tran peak_early find v(xenv.peak) at=0.2u
  meas tran peak_late find v(xenv.peak) at=0.5u
  let last = length(time) - 1
  let vrect_level = v(xenv.vrect)[$&last]
  let fast_level = v(xenv.fast)[$&last]
  let venv_level = v(venv)[$&last]
  let vdref_ratio = v(vdref)[$&last]/v(xenv.peak)[$&last]
  let x1_level = v(xcomp.x1)[$&last]
  let x2_level = v(xcomp.x2)[$&last]
  let out_level = v(xcomp.net7)[$&last]
  let rx_level = v(rx)[$&last]
  let peak_previous = peak_level
  let slope_previous = slope
  let peak_level = (peak_early + peak_late)/2
  let slope = (peak_late - peak_early)/0.3e-6
  * The first run only settles vrect and fast. The next two start 100 and 40 mV under fast,
  * on either side of peak's level, which lies 50 to 80 mV under it.
  let peak_next = fast_level - 0.1
  if pass eq 1
    let peak_next = fast_level - 0.04
  end
  if pass > 1
    let peak_next = peak_level - slope*(peak_level - peak_previous)/(slope - slope_previous)
  end
  let vdref_next = vdref_ratio*peak_next
  echo "CW run $&pass: peak $&peak_level slope $&slope V/s, next $&peak_next"
  alterparam vrect_start = $&vrect_level
  alterparam fast_start = $&fast_level
  alterparam peak_start = $&peak_next
  alterparam venv_start = $&venv_level
  alterparam vdref_start = $&vdref_next
  alterparam x1_start = $&x1_level
  alterparam x2_start = $&x2_level
  alterparam out_start = $&out_level
  alterparam rx_start = $&rx_level
  let pass = pass + 1
end

* DELIMITER
reset
tran 10n $&frame_end 0 50p

* The frame must start from a settled CW state: peak still, rx high, venv above vdref.
let cw_end = lead_in - edge/2
let cw_start = cw_end - 0.5e-6
let delimiter_low = delimiter_end - edge/2
meas tran peak_before find v(xenv.peak) at=$&cw_start
meas tran peak_cw find v(xenv.peak) at=$&cw_end
meas tran venv_cw find v(venv) at=$&cw_end
meas tran vdref_cw find v(vdref) at=$&cw_end
meas tran rx_cw find v(rx) at=$&cw_end
let drift = (peak_cw - peak_before)*1000
let cw_offset = (venv_cw - vdref_cw)*1000
echo "peak_drift_mv = $&drift"
echo "cw_offset_mv = $&cw_offset"
let settled = 1
if abs(drift) > 1
  let settled = 0
end
if cw_offset < 0
  let settled = 0
end
if rx_cw < vreg/2
  let settled = 0
end
if settled eq 0
  echo "error: the CW state before the delimiter is not settled"
else
  meas tran venv_end find v(venv) at=$&delimiter_low
  meas tran vdref_end find v(vdref) at=$&delimiter_low
  let margin = (vdref_end - venv_end)*1000
  echo "margin_mv = $&margin"
  set wr_singlescale
  set wr_vecnames
  linearize v(env) v(rx) v(vreg) v(venv) v(vdref)
  wrdata slow.txt v(env) v(rx) v(vreg) v(venv) v(vdref)
end
.endc
.end
