ldo_dc: regulated output over the load range, bias and ldo
.param iload=1.5u
.param vref_v = 0.7

* SUPPLY AND REFERENCE
vrec vrec 0 {vdd}
vref_source vref_source 0 {vref_v}
rref vref_source vref 1meg

* BIAS WITH ITS NEXT-STAGE LOADS
xbias vrec 0 ibias_ldo ibias_comp bias
xcomp_load ibias_comp ibias_comp vreg vreg sky130_fd_pr__pfet_01v8 W=1 L=4

* REGULATOR
xldo vrec vref ibias_ldo vreg 0 ldo
cout vreg 0 100p                 $ output capacitor of the revtag top level
iload vreg 0 {iload}

* The core could also rest at zero current, and an xhigh_po divider can settle at a false point
* (vreg above vrec), so every node of the bias and regulator is seeded from a settled transient at tt.
* The seeds that sit below vrec are written against vdd so that they hold at every corner. Each
* operating point is checked below before any figure is printed.
.nodeset v(xbias.nd)=0.47 v(xbias.nk)={vdd-0.39} v(xbias.ns)=0.073 v(xbias.start)=0
.nodeset v(ibias_ldo)=0.80 v(ibias_comp)=0.37
.nodeset v(vreg)=1.4 v(xldo.fb)=0.70
.nodeset v(xldo.tail)=0.24 v(xldo.nb)=0.40 v(xldo.fold)=0.40 v(xldo.fold2)=0.40
.nodeset v(xldo.mirror)={vdd-0.95} v(xldo.gate)={vdd-0.83} v(xldo.gate_rc)={vdd}

* At ss_cold Newton fails both from these seeds and from the neighbouring load. Gmin stepping then
* lands now and then on a false point of the divider (fb near -4.7 kV, or vreg at vrec) or overflows
* the xhigh_po model on its way, and source stepping does so less often. So each load tries source
* stepping and then gmin stepping, first from the last point and then afresh from the seeds. A load
* that no try solves ends the run with an error line.
.control
set low = 10
set high = 0
set valid = 1
foreach load 0.5u 1u 1.5u 2u 2.5u 3u 3.5u 4u 4.5u 5u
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
        let ok = (v(xbias.nd) gt 0.3) and (abs(v(xldo.fb) - v(vref)) lt 0.02) and (v(xldo.fb) gt 0) and (v(xldo.fb) lt v(vreg)) and (v(vreg) lt v(vrec) - 0.05)
      end
    end
  end
  let out = v(vreg)
  if ok
    if out lt $low
      set low = "$&out"
    end
    if out gt $high
      set high = "$&out"
    end
  else
    set valid = 0
    echo "false operating point at $load: vreg $&v(vreg), fb $&v(xldo.fb), bias diode $&v(xbias.nd)"
  end
end
if $valid
  echo "vout_min = $low"
  echo "vout_max = $high"
end
.endc
.end
