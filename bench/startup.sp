startup: bias and regulator from a vrec ramp, or from a part-charged store on a current feed, no carrier
.param tramp = 1u
.param restart = 0
.param pav_dbm = -8
.param feed = 15u
.param vflat = 1.6
.param vopen = 2.2
.param vstore = 0.65
.param vref_v = 0.7
.param iload = 1u

.include bench/antenna.inc
.include bench/wires.inc
.include design/revtag.spice

xtag rfp rfn vrec vreg vref tx rx 0 revtag
venvelope env 0 0
vref_source vref_drive 0 {vref_v}
rref vref_drive vref 1meg
vtx tx 0 0
crx rx 0 5f

* SUPPLY
* A ramp through 1 kohm from an empty front end, or (restart = 1) the rectifier at -8 dBm feeding
* a store left at vstore with the bias off. The ramp's resistor is opened for the restart so that
* the source does not load the store. The feed gives its current up to vflat and falls to zero at
* vopen, as the rectifier does; a stiff current source drove vrec past 4 V once the limiter let go.
vramp vramp_drive 0 pwl(0 0 {tramp} {vdd*(1 - restart)})
rramp vramp_drive vrec {restart > 0.5 ? 1e15 : 1k}
bfeed 0 vrec i = {feed*restart}*min(1, time/100n)*min(1, max(0, ({vopen} - v(vrec))/({vopen} - {vflat})))

* Store and bias in their off state for the restart: the pmos gates of the bias core at vrec, the
* nmos gates of the core and of its start-up at zero. In the ramp case this is the zero state the
* ramp starts from anyway.
.ic v(vrec)={restart*vstore} v(xtag.xbias.nk)={restart*vstore} v(xtag.xbias.nd)=0 v(vreg)=0
.ic v(xtag.xbias.start)=0 v(xtag.xbias.ndc)=0 v(xtag.xbias.kick)=0

* time from which readiness is counted: the end of the ramp, or the start of the feed
vready_from ready_from 0 {(1 - restart)*tramp}

* the logic as a resistance that draws iload at 1.4 V
blogic vreg 0 i = {iload}*v(vreg)/1.4

* only what the measurements read, to keep the run's memory small
.save v(vreg) v(vrec) v(ready_from) v(xtag.xbias.nd)
.tran 50n {tramp + 200u} 0 20n

.control
run
let last = length(time) - 1
let vreg_end = v(vreg)[last]
echo "vreg_final = $&vreg_end"
meas tran vreg_peak max v(vreg)
meas tran vrec_bias_start find v(vrec) when v(xtag.xbias.nd)=0.3 rise=1
if (vreg_end lt 1.35) or (vreg_end gt 1.45)
  echo "error: vreg is $&vreg_end V at the end of the run, outside 1.35 to 1.45 V, so the front end never became ready"
else
  * last sample outside the window, counted from the end of the ramp or the start of the feed
  let outside = (v(vreg) lt 1.35) or (v(vreg) gt 1.45)
  let last_out = vecmax(time*outside)
  let ready_from = v(ready_from)[0]
  let t_ready = (last_out - ready_from)*1e6
  if t_ready < 0
    let t_ready = 0
  end
  echo "t_ready_us = $&t_ready"
end
.endc
.end
