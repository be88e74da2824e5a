demod: envelope detector and comparator from the antenna through a delimiter and data-0 symbols
.param pav_dbm = -8
* Restated from antenna.inc, because signoff checks that the deck itself uses pav_dbm
.param pav = {1e-3*pwr(10,pav_dbm/10)}

* FRAME
* CW, a delimiter, three data-0 symbols and a CW tail. Times are the 50% points of the
* carrier's envelope.
.param lead_in = 2u delimiter = 12.5u tari = 6.25u pulse = 3.1u edge = 0.5u depth = 0.9
.param delimiter_end = {lead_in + delimiter}
.param first_pulse = {delimiter_end + tari - pulse}
.param tail = 3u
.param stop = {delimiter_end + 3*tari + tail}
.param low = {1 - depth}
.param depth_used = {depth}
.csparam lead_in = {lead_in}
.csparam delimiter_end = {delimiter_end}
.csparam first_pulse = {first_pulse}
.csparam tari = {tari}
.csparam edge = {edge}
.csparam stop = {stop}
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
* The store and the regulated rail are held, so the run shows the demodulator alone.
* The bias output that feeds the LDO ends on its mirror's gate level.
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
+ {delimiter_end - edge/2} {low} {delimiter_end + edge/2} 1
+ {first_pulse - edge/2} 1 {first_pulse + edge/2} {low} {first_pulse + pulse - edge/2} {low} {first_pulse + pulse + edge/2} 1
+ {first_pulse + tari - edge/2} 1 {first_pulse + tari + edge/2} {low} {first_pulse + tari + pulse - edge/2} {low} {first_pulse + tari + pulse + edge/2} 1
+ {first_pulse + 2*tari - edge/2} 1 {first_pulse + 2*tari + edge/2} {low} {first_pulse + 2*tari + pulse - edge/2} {low} {first_pulse + 2*tari + pulse + edge/2} 1)

* START STATE
* The bias core starts running, the latch starts with rx high and the envelope nodes at
* their CW levels. peak settles in several microseconds, so short runs of CW alone find its
* level first: each measures the slope of peak, and the next starts where the last two
* slopes extrapolate to zero. Each run ends before the envelope first falls. The latch's
* nodes and rx also start each run where the last one left them: from x2 at 0.4 V alone,
* the output stage began low at ss_cold.
.param vrect_start = 1 fast_start = 0.8 peak_start = 0.75 venv_start = 0.3 vdref_start = 0.25
.param x1_start = 0 x2_start = 0.4 out_start = 0 rx_start = {vreg}
.nodeset v(xbias.nd)=0.47 v(xbias.nk)=1.4
.ic v(xcomp.x1)={x1_start} v(xcomp.x2)={x2_start} v(xcomp.net7)={out_start} v(rx)={rx_start}
+ v(xenv.vrect)={vrect_start} v(xenv.fast)={fast_start}
+ v(xenv.peak)={peak_start} v(venv)={venv_start} v(vdref)={vdref_start}

.save v(env) v(venv) v(vdref) v(rx) v(vreg) v(xenv.vrect) v(xenv.fast) v(xenv.peak)
+ v(xcomp.x1) v(xcomp.x2) v(xcomp.net7)
* Largest step 50 ps: 100 ps moved vdref_offset_mv by 2 mV and the margin by 1 mV at tt,
* and saved only 16% of the run
.tran 10n {stop} 0 50p

.control
* CW LEVELS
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

* FRAME
reset
tran 10n $&stop 0 50p

* The frame must start from a settled CW state: peak still, rx high, venv above vdref.
let cw_end = lead_in - edge/2
let cw_start = cw_end - 0.5e-6
meas tran peak_before find v(xenv.peak) at=$&cw_start
meas tran peak_cw find v(xenv.peak) at=$&cw_end
meas tran venv_average avg v(venv) from=$&cw_start to=$&cw_end
meas tran vdref_average avg v(vdref) from=$&cw_start to=$&cw_end
meas tran rx_cw find v(rx) at=$&cw_end
let drift = (peak_cw - peak_before)*1000
let offset = (venv_average - vdref_average)*1000
echo "peak_drift_mv = $&drift"
let settled = 1
if abs(drift) > 1
  let settled = 0
end
if offset < 0
  let settled = 0
end
if rx_cw < vreg/2
  let settled = 0
end
if settled eq 0
  echo "error: the CW state before the delimiter is not settled"
  quit 1
end
echo "vdref_offset_mv = $&offset"

* DELIMITER
* vdref must stay above venv until the carrier comes back.
let delimiter_low = delimiter_end - edge/2
let window_start = delimiter_low - 1e-6
let gap = v(vdref) - v(venv)
meas tran delimiter_gap min gap from=$&window_start to=$&delimiter_low
meas tran venv_residue find v(venv) at=$&delimiter_low
let margin = delimiter_gap*1000
echo "delim_margin_mv = $&margin"
echo "venv_residue_v = $&venv_residue"

* ENVELOPE FALL
* venv before each carrier fall against venv 0.5 us after the pulse's 50% point
let starts = vector(4)
let starts[0] = lead_in
let k = 1
while k < 4
  let starts[k] = first_pulse + (k - 1)*tari
  let k = k + 1
end
let fall = 1
let k = 0
while k < 4
  let before = starts[k] - edge/2
  let after = starts[k] + 0.5e-6
  meas tran venv_before find v(venv) at=$&before
  meas tran venv_after find v(venv) at=$&after
  if k eq 0
    let fall = venv_before - venv_after
  end
  if venv_before - venv_after < fall
    let fall = venv_before - venv_after
  end
  let k = k + 1
end
let fall_mv = fall*1000
echo "venv_fall_mv = $&fall_mv"

* HIGHEST ENVELOPE
meas tran venv_top max v(venv)
echo "venv_max_v = $&venv_top"

* RX FOR THE POST SCRIPT
set wr_singlescale
set wr_vecnames
linearize v(env) v(rx) v(vreg)
wrdata slow.txt v(env) v(rx) v(vreg)
.endc
.end
