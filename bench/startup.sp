startup: bias and regulator from a vrec ramp, every node at zero, no carrier
.param tramp = 1u
.param pav_dbm = -8
.param tstop = 200u

.include bench/antenna.inc
.include bench/wires.inc
.include design/revtag.spice

xtag rfp rfn vrec vreg vref tx rx 0 revtag
venvelope env 0 0
vramp vramp_drive 0 pwl(0 0 {tramp} {vdd})
rramp vramp_drive vrec 1k
vref_source vref_drive 0 0.7
rref vref_drive vref 1meg
vtx tx 0 0
crx rx 0 5f
* ramp length, readable from the control section
vtramp tramp_value 0 {tramp}

* the logic draws about 1 uA once the rail is up
rlogic vreg 0 1.4meg

* only what the measurements read, to keep the run's memory small
.save v(vreg) v(vrec) v(tramp_value)
.tran 50n {tstop} 0 20n

.control
run
* last sample outside the window, counted from the end of the ramp
let outside = (v(vreg) lt 1.35) | (v(vreg) gt 1.45)
let last_out = vecmax(time*outside)
let ramp_end = v(tramp_value)[0]
let t_ready = (last_out - ramp_end)*1e6
if t_ready < 0
  let t_ready = 0
end
let vreg_end = v(vreg)[length(time) - 1]
echo "t_ready_us = $&t_ready"
echo "vreg_final = $&vreg_end"
.endc
.end
