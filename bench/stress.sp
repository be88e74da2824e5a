stress: terminal-pair voltages of the RF port's devices at 0 dBm, in both data states
.param pav_dbm = 0
.param rhold = 10

.include bench/antenna.inc
.include bench/wires.inc
.include design/revtag.spice

xtag rfp rfn vrec vreg vref tx rx 0 revtag
venvelope env 0 1
vref_source vref_drive 0 0.7
rref vref_drive vref 1meg
vtx tx_drive 0 pwl(0 0 0.6u 0 0.605u {vreg} 2.1u {vreg} 2.105u 0)
rtx tx_drive tx 5k
crx rx 0 5f

* HELD STORE
* The limiter overshoots when 0 dBm arrives, so vrec is held at the corner's supply
* through rhold, and the figures belong to the modulator, rectifier and envdet alone.
vhold hold 0 {vdd}
rhold hold vrec {rhold}

.ic v(vrec)={vdd} v(xtag.vdref)=0.25 v(xtag.venv)=0.29
* every node of the measured devices, and nothing else, to keep the run's memory small
.save v(vrec) v(tx)
+ v(xtag.xrect.a1) v(xtag.xrect.b1) v(xtag.xrect.v1) v(xtag.xrect.a2) v(xtag.xrect.b2)
+ v(xtag.xrect.v2) v(xtag.xrect.a3) v(xtag.xrect.b3)
+ v(xtag.xenv.a) v(xtag.xenv.b) v(xtag.xenv.vrect) v(xtag.venv) v(xtag.xenv.fast) v(xtag.xenv.peak) v(xtag.vdref)
+ v(xtag.xmod.g1) v(xtag.xmod.g2) v(xtag.xmod.g3) v(xtag.xmod.w1) v(xtag.xmod.w2) v(xtag.xmod.drive)
.tran 10n 3.6u 0.5u 50p

.control
run
set wr_singlescale
set wr_vecnames
meas tran vrec_max max v(vrec) from=0.6u to=3.6u
meas tran vrec_min min v(vrec) from=0.6u to=3.6u

* The post script splits the record at the edges of tx: tx high from its rise, tx low
* from its fall, 1.5 us each. The first 0.5 us, in which the ports settle from the
* operating point, are not kept.
wrdata stress.txt v(vrec) v(tx)
+ v(xtag.xrect.a1) v(xtag.xrect.b1) v(xtag.xrect.v1) v(xtag.xrect.a2) v(xtag.xrect.b2)
+ v(xtag.xrect.v2) v(xtag.xrect.a3) v(xtag.xrect.b3)
+ v(xtag.xenv.a) v(xtag.xenv.b) v(xtag.xenv.vrect) v(xtag.venv) v(xtag.xenv.fast) v(xtag.xenv.peak) v(xtag.vdref)
+ v(xtag.xmod.g1) v(xtag.xmod.g2) v(xtag.xmod.g3) v(xtag.xmod.w1) v(xtag.xmod.w2) v(xtag.xmod.drive)
.endc
.end
