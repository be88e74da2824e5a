model reference: whole front end at -8 dBm into 10 uA, the point at which the model is compared
.param pav_dbm = -8
.param iload = 10u
.param vstore = 1.87

.include bench/antenna.inc
.include bench/wires.inc
.include design/revtag.spice

xtag rfp rfn vrec vreg vref tx rx 0 revtag
venvelope env 0 1
vref_source vref_drive 0 0.7
rref vref_drive vref 1meg
vtx tx 0 0
crx rx 0 5f

* the logic's average current, as the model takes it
iload vreg 0 {iload}

.include bench/seed.inc
.ic v(vrec)={vstore} v(xtag.vdref)=0.25 v(xtag.venv)=0.29
.save v(vrec) v(vreg)
.tran 10n 1.2u 0 50p

.control
run
meas tran early avg v(vrec) from=0.6u to=0.9u
meas tran late avg v(vrec) from=0.9u to=1.2u
meas tran rail avg v(vreg) from=0.9u to=1.2u
let creep = (late - early)*1000
echo "ref_creep_mv = $&creep"
echo "ref_vreg = $&rail"
* The store must have settled on the clamp, or the figure belongs to the start, not to the point
if abs(creep) > 1
  echo "error: vrec still moving at the end of the run"
else
  echo "ref_vrec = $&late"
end
.endc
.end
