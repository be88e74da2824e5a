model port: loaded RF port with vrec held, for the model's rectifier, envelope and reflection parameters
.param pav_dbm = -8
.param pav_low_dbm = -14
.param vclamp = 1.87
* 50 ps (also in the CW runs of the control section) as in the whole-circuit benches that the model
* is compared with. At tt, rect's 15 ps read 3.5 to 9% more current at -8 dBm between 1.4 and
* 3.0 V, and the same at -14 dBm.
.param max_step = 50p

.include bench/antenna.inc
.include bench/wires.inc

* LOADED PORT
xrect rfp rfn vrec 0 rectifier
xenv rfp rfn venv vdref 0 envdet
xmod rfp rfn tx vmod 0 modulator

* MODULATOR SUPPLIES
* The modulator sits on its own source at the clamp level, so vhold carries the rectifier's current alone.
vmod vmod 0 {vclamp}
vtx tx_drive 0 pwl(0 0 600n 0 605n {vreg} 1100n {vreg} 1105n 0)
rtx tx_drive tx 5k

* REGULATED RAIL
* No cell of the port runs from vreg, which is held for its wire load alone.
vreg vreg 0 {vreg}

* Same start as rect: no operating point, because the varactor model overflows from zero.
* The envelope nodes start at their CW levels, found by the control section, except vdref,
* which starts empty so that its approach gives its time constant and its share of venv.
.param vrect_start = 1 fast_start = 0.7 peak_start = 0.6 venv_start = 0.25 vdref_start = 0
.ic v(xmod.drive)={vclamp} v(xmod.w1)={vclamp} v(xmod.w2)={vclamp} v(xmod.mid)={vclamp/2}
+ v(xmod.g1)={vclamp/2} v(xmod.g2)={vclamp/2} v(xmod.g3)={vclamp/2} v(xenv.vrect)={vrect_start}
+ v(xenv.fast)={fast_start} v(xenv.peak)={peak_start} v(venv)={venv_start} v(vdref)={vdref_start}

* CARRIER
* The two power levels sit on nodes, so that the control section can print them.
vpower_high power_high 0 {pav_dbm}
vpower_low power_low 0 {pav_low_dbm}
* CW with tx low then high, one 90% pulse with 10 ns edges, then the lower power level.
venvelope env 0 pwl(0 1 1300n 1 1310n 0.1 1700n 0.1 1710n 1 2550n 1 2560n {pwr(10, (pav_low_dbm - pav_dbm)/20)})

* HELD OUTPUT
* The clamp level through the CW, the pulse and its recovery, then three more levels at the
* first power and two at the second. The second power starts at the level held before it and
* then steps up, because at that power a step down settles slowly (0.4 uA of drift after 200 ns).
vhold vrec 0 pwl(0 {vclamp} 1900n {vclamp} 1910n 2.6 2100n 2.6 2110n 3.0 2300n 3.0 2310n 1.4 2550n 1.4
+ 2860n 1.4 2870n 2.2 3100n 2.2)

.save v(power_high) v(power_low) v(rfp) v(rfn) i(vprobe_p) v(vrec) i(vhold) v(venv) v(vdref)
+ v(xenv.vrect) v(xenv.fast) v(xenv.peak)
.tran 5p 3100n 0 {max_step} uic

.control
* CW LEVELS
* peak settles over microseconds through its diode, so short runs of CW with tx low find its
* level first: each measures the slope of peak, and the next starts where the last two slopes
* extrapolate to zero.
let pass = 0
let peak_level = 0
let slope = 0
while pass < 4
  reset
  tran 5p 0.5u 0 50p uic
  meas tran peak_early find v(xenv.peak) at=0.2u
  meas tran peak_late find v(xenv.peak) at=0.5u
  let last = length(time) - 1
  let vrect_level = v(xenv.vrect)[$&last]
  let fast_level = v(xenv.fast)[$&last]
  let venv_level = v(venv)[$&last]
  let peak_previous = peak_level
  let slope_previous = slope
  let peak_level = (peak_early + peak_late)/2
  let slope = (peak_late - peak_early)/0.3e-6
  let peak_next = fast_level - 0.1
  if pass eq 1
    let peak_next = fast_level - 0.04
  end
  if pass > 1
    let peak_next = peak_level - slope*(peak_level - peak_previous)/(slope - slope_previous)
  end
  echo "CW run $&pass: peak $&peak_level slope $&slope V/s, next $&peak_next"
  alterparam vrect_start = $&vrect_level
  alterparam fast_start = $&fast_level
  alterparam peak_start = $&peak_next
  alterparam venv_start = $&venv_level
  let pass = pass + 1
end
* the windows below name the frame's plot tran1
destroy all
reset
run
meas tran peak_start_level find v(xenv.peak) at=0.2u
meas tran peak_end_level find v(xenv.peak) at=0.6u
let peak_drift = abs(peak_end_level - peak_start_level)*1e3
echo "peak_drift_mv = $&peak_drift"
set wr_singlescale
set wr_vecnames

* HELD LEVELS
let power_high = v(power_high)[0]
let power_low = v(power_low)[0]
echo "power_high_dbm = $&power_high"
echo "power_low_dbm = $&power_low"
* Two windows of 60 carrier cycles at the end of each level; their difference shows the settling.
let window = 60/915e6
let ends = vector(6)
let ends[0] = 600e-9
let ends[1] = 2100e-9
let ends[2] = 2300e-9
let ends[3] = 2550e-9
let ends[4] = 2860e-9
let ends[5] = 3100e-9
let k = 0
while k < 6
  let tend = ends[k]
  let tmid = tend - window
  let tstart = tend - 2*window
  meas tran early avg i(vhold) from=$&tstart to=$&tmid
  meas tran late avg i(vhold) from=$&tmid to=$&tend
  meas tran held avg v(vrec) from=$&tmid to=$&tend
  echo "level_$&k = $&late"
  echo "level_v_$&k = $&held"
  let drift = abs(late - early)
  echo "drift_$&k = $&drift"
  let k = k + 1
end

* ENVELOPE
meas tran venv_cw avg v(venv) from=450n to=600n
let spacing = 200e-9
let hold_from = 1350e-9
let hold_to = 1700e-9
let t_b = 2*spacing
let t_c = 3*spacing
meas tran dref_a find v(vdref) at=$&spacing
meas tran dref_b find v(vdref) at=$&t_b
meas tran dref_c find v(vdref) at=$&t_c
* vdref is still approaching its level in the pulse, so its hold is read on the hold node
meas tran dref_hold_a find v(xenv.peak) at=$&hold_from
meas tran dref_hold_b find v(xenv.peak) at=$&hold_to
let hold_span = hold_to - hold_from
echo "dref_spacing = $&spacing"
echo "dref_hold_span = $&hold_span"
meas tran venv_low avg v(venv) from=1600n to=1700n
meas tran venv_high avg v(venv) from=1800n to=1900n
let fall_level = venv_low + (venv_cw - venv_low)/exp(1)
let rise_level = venv_high - (venv_high - venv_low)/exp(1)
meas tran t_fall when v(venv)=$&fall_level fall=1 from=1300n to=1700n
meas tran t_rise when v(venv)=$&rise_level rise=1 from=1700n to=1900n
echo "venv_cw = $&venv_cw"
echo "venv_low = $&venv_low"
echo "venv_high = $&venv_high"
echo "dref_a = $&dref_a"
echo "dref_b = $&dref_b"
echo "dref_c = $&dref_c"
echo "dref_hold_a = $&dref_hold_a"
echo "dref_hold_b = $&dref_hold_b"
let env_fall = t_fall - 1305n
let env_rise = t_rise - 1705n
echo "env_fall = $&env_fall"
echo "env_rise = $&env_rise"

* CARRIER WINDOWS
* 137 cycles at the end of each tx state
let first = floor(mean(time lt 445n)*length(time))
let last = floor(mean(time lt 600n)*length(time)) + 1
let lvp = v(rfp)[first,last]
let lvn = v(rfn)[first,last]
let lip = i(vprobe_p)[first,last]
let ltime = time[first,last]
let first = floor(mean(time lt 945n)*length(time))
let last = floor(mean(time lt 1100n)*length(time)) + 1
let hvp = v(rfp)[first,last]
let hvn = v(rfn)[first,last]
let hip = i(vprobe_p)[first,last]
let htime = time[first,last]
setplot new
let time = tran1.ltime
let v(rfp) = tran1.lvp
let v(rfn) = tran1.lvn
let i(vprobe_p) = tran1.lip
setscale time
wrdata port_low.txt v(rfp) v(rfn) i(vprobe_p)
setplot new
let time = tran1.htime
let v(rfp) = tran1.hvp
let v(rfn) = tran1.hvn
let i(vprobe_p) = tran1.hip
setscale time
wrdata port_high.txt v(rfp) v(rfn) i(vprobe_p)
.endc
.end
