knee: rectified node held by the limiter at 300 uA, with the bias cell on the same node
.param ishunt = 300u
.param vref_v = 0.7

vref_source vref_drive 0 {vref_v}
rref vref_drive vref 1meg
xlim vrec vref 0 limiter
xbias vrec 0 ibias_ldo ibias_comp bias

* BIAS LOADS
xldo_load ibias_ldo ibias_ldo 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
xcomp_load ibias_comp ibias_comp vrec vrec sky130_fd_pr__pfet_01v8 W=1 L=4

* RECTIFIED CURRENT
* The store is cut to 100 pF so that the node settles within the run.
iin 0 vrec {ishunt}
cstore vrec 0 100p

.ic v(vrec)=1.8
.save v(vrec)
.tran 10n 40u

.control
run
meas tran early avg v(vrec) from=30u to=35u
meas tran late avg v(vrec) from=35u to=40u
let creep = (late - early)*1000
echo "knee_creep_mv = $&creep"
if abs(creep) > 1
  echo "error: vrec still moving at the end of the run"
else
  echo "knee_v = $&late"
end
.endc
.end
