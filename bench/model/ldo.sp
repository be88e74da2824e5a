model ldo: regulated output at two loads, in regulation and in dropout, and the loop's crossover
.param iload = 5u
.param vsupply = 1.8

* SUPPLY AND REFERENCE
vrec vrec 0 {vsupply}
vref_source vref_source 0 0.70 ac 1
rref vref_source vref 1meg

* BIAS WITH ITS NEXT-STAGE LOADS
xbias vrec 0 ibias_ldo ibias_comp bias
xcomp_load ibias_comp ibias_comp vreg vreg sky130_fd_pr__pfet_01v8 W=1 L=4

* REGULATOR
xldo vrec vref ibias_ldo vreg 0 ldo
cout vreg 0 100p                 $ output capacitor of the revtag top level
iload vreg 0 {iload}

* Seeds and retries as in ldo_dc, whose operating points have the same false solutions.
.nodeset v(xbias.nd)=0.47 v(xbias.nk)={vdd-0.39} v(xbias.ns)=0.073 v(xbias.start)=0
.nodeset v(ibias_ldo)=0.80 v(ibias_comp)=0.37
.nodeset v(vreg)=1.4 v(xldo.fb)=0.70
.nodeset v(xldo.tail)=0.24 v(xldo.nb)=0.40 v(xldo.fold)=0.40 v(xldo.fold2)=0.40
.nodeset v(xldo.mirror)={vdd-0.95} v(xldo.gate)={vdd-0.83} v(xldo.gate_rc)={vdd}

.control
* REGULATION, THEN DROPOUT
* In dropout the tap sits below vref by design, so only the bias and the order of the rails are checked there.
let index = 0
foreach supply 1.8 1.4
  foreach load 5u 20u
    alter vrec dc = $supply
    alter iload dc = $load
    let ok = 0
    foreach fresh 0 1
      foreach stepping 0 10
        if ok eq 0
          if $fresh eq 1
            reset
          end
          option gminsteps=$stepping
          op
          let ok = (v(xbias.nd) gt 0.3) and (v(xldo.fb) gt 0) and (v(xldo.fb) lt v(vreg)) and (v(vreg) lt v(vrec))
          if $supply gt 1.5
            let ok = ok and (abs(v(xldo.fb) - v(vref)) lt 0.02) and (v(vreg) lt v(vrec) - 0.05)
          end
        end
      end
    end
    if ok
      echo "vreg_$&index = $&v(vreg)"
      echo "supply_v_$&index = $supply"
    else
      echo "false operating point at $supply V and $load: vreg $&v(vreg), fb $&v(xldo.fb), bias diode $&v(xbias.nd)"
    end
    let index = index + 1
  end
end

* LOOP AT 5 UA
* The tap follows vref as T/(1+T), as in ldo_loop.
alter vrec dc = 1.8
alter iload dc = 5u
op
if abs(v(xldo.fb) - v(vref)) lt 0.02
  ac dec 50 1 100meg
  let tap = v(xldo.fb)/v(vref)
  let loop_db = db(tap/(1 - tap))
  meas ac f_unity when loop_db=0 fall=1
  echo "ldo_unity_hz = $&f_unity"
else
  echo "false operating point for the loop: vreg $&v(vreg), fb $&v(xldo.fb)"
end
.endc
.end
