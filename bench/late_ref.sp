late_ref: whole front end from an empty store, with the reference ramped in once vrec has passed 1 V
.param pav_dbm = 0
* Restated from antenna.inc, because signoff checks that the deck itself uses pav_dbm
.param pav = {1e-3*pwr(10,pav_dbm/10)}
.param vref_v = 0.7
.param vref_from = 1
.param vref_rise_us = 20
* vreg reaches its window an estimated 70 to 90 us after the carrier starts at 0 dBm
.param tstop = 130u

.include bench/antenna.inc
.include bench/wires.inc
.include design/revtag.spice

xtag rfp rfn vrec vreg vref tx rx 0 revtag
venvelope env 0 1
vtx tx 0 0
crx rx 0 5f

* LATE REFERENCE
* clock counts microseconds in 1 pF from the moment vrec first passes vref_from, and keeps
* counting if vrec falls back, so the reference ramps once from zero to vref_v over vref_rise
* behind the 1 Mohm of every bench.
bclock 0 clock i = (v(vrec) > {vref_from} || v(clock) > 1m) ? 1u : 0
cclock clock 0 1p
rclock clock 0 1t
bref vref_drive 0 v = {vref_v}*min(1, v(clock)/{vref_rise_us})
rref vref_drive vref 1meg

* the logic draws about 1 uA once the rail is up
rlogic vreg 0 1.4meg

* Every node starts at zero, as in the wake bench.
.ic v(vrec)=0 v(vreg)=0 v(clock)=0
.save v(vrec) v(vreg) v(vref) v(clock)
.tran 10n {tstop} 0 50p uic

.control
run
let last = length(time) - 1
let vreg_end = v(vreg)[last]
let vref_end = v(vref)[last]
meas tran vrec_peak max v(vrec)
let near_peak = vrec_peak - 1e-4
meas tran t_peak when v(vrec)=$&near_peak rise=1
meas tran t_ref when v(clock)=0.001 rise=1
let t_early = time[last] - 5u
meas tran vrec_early find v(vrec) at=$&t_early
let vrec_end = v(vrec)[last]
let creep = (vrec_end - vrec_early)*1000
let t_peak_us = t_peak*1e6
let t_ref_us = t_ref*1e6
echo "vreg_end = $&vreg_end"
echo "vref_end = $&vref_end"
echo "vrec_end = $&vrec_end"
echo "vrec_creep_mv = $&creep"
echo "t_ref_us = $&t_ref_us"
echo "t_vrec_peak_us = $&t_peak_us"

* TRACES
let vrec = v(vrec)
let vreg = v(vreg)
let vref = v(vref)
linearize vrec vreg vref
set wr_singlescale
set wr_vecnames
wrdata late_ref.txt vrec vreg vref
setplot tran1

* ready once vreg stays within 1.35 to 1.45 V, counted from the carrier's start
let inside = (v(vreg) ge 1.35) & (v(vreg) le 1.45)
if inside[last] eq 0
  echo "error: vreg is $&vreg_end V at the end of the run, outside 1.35 to 1.45 V"
else
  if abs(creep) > 5
    echo "error: vrec still moving at the end of the run"
  else
    let t_ready = vecmax(time*(1 - inside))*1e6
    let after_ref = t_ready - t_ref_us
    echo "vrec_peak = $&vrec_peak"
    echo "t_ready_us = $&t_ready"
    echo "t_ready_after_ref_us = $&after_ref"
  end
end
.endc
.end
