clamp: whole front end at 0 dBm from an empty store, logic unloaded
.param pav_dbm = 0

.include bench/antenna.inc
.include bench/wires.inc
.include design/revtag.spice

xtag rfp rfn vrec vreg vref tx rx 0 revtag
venvelope env 0 1
vref_source vref_drive 0 0.7
rref vref_drive vref 1meg
vtx tx 0 0
crx rx 0 5f

.ic v(vrec)=0 v(vreg)=0
.tran 10n 30u 0 50p

.control
run
meas tran peak max v(vrec)
meas tran late_high max v(vrec) from=28u to=30u
meas tran late_low min v(vrec) from=28u to=30u
meas tran earlier find v(vrec) at=25u
meas tran latest find v(vrec) at=30u
let ripple = (late_high - late_low)*1000
let creep = (latest - earlier)*1000
echo "vrec_ripple_mv = $&ripple"
echo "vrec_creep_mv = $&creep"
* a clamp still rising or ringing has not shown its final level
if abs(creep) > 10
  echo "error: vrec still moving at the end of the run"
else
  if ripple > 20
    echo "error: vrec ripples at the end of the run"
  else
    echo "vrec_max = $&peak"
  end
end
.endc
.end
