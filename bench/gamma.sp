gamma: reflection of the whole front end in both data states at -8 dBm
.param pav_dbm = -8
.param iload = 5u
.param clock_period = 390.625n
.param clock_width = 20n

.param vstore = 1.87
.include bench/antenna.inc
.include bench/wires.inc
.include design/revtag.spice

xtag rfp rfn vrec vreg vref tx rx 0 revtag
venvelope env 0 1
vref_source vref_drive 0 0.7
rref vref_drive vref 1meg
vtx tx_drive 0 pwl(0 0 2.5u 0 2.505u {vreg})
rtx tx_drive tx 5k
crx rx 0 5f
iclock vreg 0 pulse(0 {iload*clock_period/clock_width} 10n 2n 2n {clock_width - 2n} {clock_period})
* the load's average in the operating point, handed over to the train at its first edge
iprecharge vreg 0 pwl(0 {iload} 10n {iload} 11n 0)

.include bench/seed.inc
.ic v(vrec)={vstore} v(xtag.vdref)=0.25 v(xtag.venv)=0.29
* only what the measurements read, to keep the run's memory small
.save v(vreg) v(vrec) v(rfp) v(rfn) i(vprobe_p)
.tran 10n 6.5u 0 50p

.control
run
set wr_singlescale
set wr_vecnames

* STEADY WINDOWS
* 915 carrier cycles (1 us) at the end of each state
let first = floor(mean(time lt 1.45u)*length(time))
let last = floor(mean(time lt 2.5u)*length(time)) + 1
let vp = v(rfp)[first,last]
let vn = v(rfn)[first,last]
let ip = i(vprobe_p)[first,last]
let tcut = time[first,last]
let first = floor(mean(time lt 5.45u)*length(time))
let last = length(time) - 1
let hvp = v(rfp)[first,last]
let hvn = v(rfn)[first,last]
let hip = i(vprobe_p)[first,last]
let htime = time[first,last]
setplot new
let time = tran1.tcut
let v(rfp) = tran1.vp
let v(rfn) = tran1.vn
let i(vprobe_p) = tran1.ip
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
