frontend_source: whole front end through a reader frame at -8 dBm, the reply's tx from a source
.param pav_dbm = -8
.param iload = 5u
.param clock_width = 20n
.param max_step = 50p

.param vstore = 1.87
.include bench/antenna.inc
.include bench/wires.inc
.include bench/frame.inc
.include design/revtag.spice

xtag rfp rfn vrec vreg vref tx rx 0 revtag

* REFERENCE
* A nanowatt reference gives 0.70 V through about 1 Mohm.
vref_source vref_drive 0 0.7
rref vref_drive vref 1meg

* LOGIC
* tx from the logic's output stage, rx into a gate input, and the logic's supply current
* drawn as a 2.56 MHz train of short pulses whose average is iload.
xframe_tx tx_source frame_tx
rtx tx_source tx 5k
crx rx 0 5f
iclock vreg 0 pulse(0 {iload*clock_period/clock_width} {clock_delay} 2n 2n {clock_width - 2n} {clock_period})
* the load's average in the operating point, handed over to the train at its first edge
iprecharge vreg 0 pwl(0 {iload} {clock_delay} {iload} {clock_delay + 1e-9} 0)

* CW STEADY STATE
* The store and the envelope nodes start precharged. vreg is left to the loop, because
* holding it in the operating point leaves the pass gate wherever the open loop puts it.
.include bench/seed.inc
.ic v(vrec)={vstore} v(xtag.vdref)=0.25 v(xtag.venv)=0.29

* only what the measurements read, to keep the run's memory small
.save v(vreg) v(vrec) v(rx) v(tx) v(rfp) v(rfn) i(vprobe_p) v(frame_settled) v(frame_reference) v(frame_backscatter) v(xtag.venv) v(xtag.vdref)
.tran 10n {frame_stop} 0 {max_step}

.control
run
set wr_singlescale
set wr_vecnames

* REGULATED RAIL
let settled = v(frame_settled)[0]
meas tran vreg_low min v(vreg) from=$&settled
meas tran vreg_high max v(vreg) from=$&settled
echo "vreg_min = $&vreg_low"
echo "vreg_max = $&vreg_high"

* CARRIER WINDOWS
let reference_from = v(frame_reference)[0]
let first = floor(mean(time lt reference_from)*length(time))
let last = floor(mean(time lt reference_from + 1.2u)*length(time)) + 1
let vp = v(rfp)[first,last]
let vn = v(rfn)[first,last]
let ip = i(vprobe_p)[first,last]
let tcut = time[first,last]
let backscatter_from = v(frame_backscatter)[0]
let first = floor(mean(time lt backscatter_from)*length(time))
let last = length(time) - 1
let bsvp = v(rfp)[first,last]
let bsvn = v(rfn)[first,last]
let bsip = i(vprobe_p)[first,last]
let bstime = time[first,last]
let rx = v(rx)
let vreg = v(vreg)
let vrec = v(vrec)
let tx = v(tx)
setplot new
let time = tran1.tcut
let v(rfp) = tran1.vp
let v(rfn) = tran1.vn
let i(vprobe_p) = tran1.ip
setscale time
wrdata port_ref.txt v(rfp) v(rfn) i(vprobe_p)
setplot new
let time = tran1.bstime
let v(rfp) = tran1.bsvp
let v(rfn) = tran1.bsvn
let i(vprobe_p) = tran1.bsip
setscale time
wrdata port_bs.txt v(rfp) v(rfn) i(vprobe_p)

* SLOW SIGNALS
setplot tran1
let venv = v(xtag.venv)
let vdref = v(xtag.vdref)
linearize rx vreg vrec tx venv vdref
wrdata slow.txt rx vreg vrec tx venv vdref
.endc
.end
