model limiter: the limiter's current against a held vrec
vref_source vref_drive 0 0.7
rref vref_drive vref 1meg
xlim vrec vref 0 limiter
vhold vrec 0 1.8

.control
dc vhold 1.5 2.2 0.005
let load = -i(vhold)
set wr_singlescale
set wr_vecnames
wrdata limiter.txt load
.endc
.end
