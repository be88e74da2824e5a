wake: whole front end from an empty store at -8 dBm until the regulated output is in range
.param pav_dbm = -8
.param tstop = 150u
.param iload = 1u

.include bench/antenna.inc
.include bench/wires.inc
.include design/revtag.spice

xtag rfp rfn vrec vreg vref tx rx 0 revtag
venvelope env 0 1
vref_source vref_drive 0 0.7
rref vref_drive vref 1meg
vtx tx 0 0
crx rx 0 5f

* the logic as a resistance that draws iload at 1.4 V
blogic vreg 0 i = {iload}*v(vreg)/1.4

* Every node starts at zero: the operating point is taken with the carrier off.
.ic v(vrec)=0 v(vreg)=0
.save v(vrec) v(vreg)
.tran 10n {tstop} 0 50p uic

.control
run
let inside = (v(vreg) ge 1.35) & (v(vreg) le 1.45)
let vreg_end = v(vreg)[length(time) - 1]
let vrec_end = v(vrec)[length(time) - 1]
echo "vreg_end = $&vreg_end"
echo "vrec_end = $&vrec_end"
meas tran vreg_peak max v(vreg)

* TRACES FOR THE DATASHEET
let vrec = v(vrec)
let vreg = v(vreg)
linearize vrec vreg
set wr_singlescale
set wr_vecnames
wrdata wake.txt vrec vreg
setplot tran1
if inside[length(time) - 1]
  let outside_time = time*(1 - inside)
  let t_wake = vecmax(outside_time)*1e6
  echo "t_wake_us = $&t_wake"
else
  echo "error: vreg outside 1.35 to 1.45 V at the end of the run"
end
.endc
.end
