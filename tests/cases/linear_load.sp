known linear load through the bench antenna
.param pav_dbm = -8
.param rseries = 40 cseries = 0.5p rshunt = 1e12 cshunt = 1f
.include ../../bench/antenna.inc
venv env 0 1

* LOAD
rs rfp mid {rseries}
cs mid rfn {cseries}
rsh rfp rfn {rshunt}
csh rfp rfn {cshunt}

.tran 5p 120n 0 5p
.control
run
set wr_singlescale
set wr_vecnames
let start = floor(mean(time lt 60n)*length(time))
let stop = length(time) - 1
let vp = v(rfp)[start,stop]
let vn = v(rfn)[start,stop]
let ip = i(vprobe_p)[start,stop]
let tcut = time[start,stop]
setplot new
let time = tran1.tcut
let v(rfp) = tran1.vp
let v(rfn) = tran1.vn
let i(vprobe_p) = tran1.ip
setscale time
wrdata port.txt v(rfp) v(rfn) i(vprobe_p)
.endc
.end
