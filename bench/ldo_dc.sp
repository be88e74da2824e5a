ldo_dc: regulated output over the load range, bias and ldo
.param iload=1.5u

* SUPPLY AND REFERENCE
vrec vrec 0 {vdd}
vref_source vref_source 0 0.70
rref vref_source vref 1meg

* BIAS WITH ITS NEXT-STAGE LOADS
xbias vrec 0 ibias_ldo ibias_comp ibias_mod iptat bias
xcomp_load ibias_comp ibias_comp vreg vreg sky130_fd_pr__pfet_01v8 W=1 L=4
xmod_load ibias_mod ibias_mod vrec vrec sky130_fd_pr__pfet_01v8 W=1 L=4
xptat_load iptat iptat 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2

* REGULATOR
xldo vrec vref ibias_ldo vreg 0 ldo
cout vreg 0 100p                 $ output capacitor of the revtag top level
iload vreg 0 {iload}

* The core could also rest at zero current, and an xhigh_po divider can settle at a false point,
* so the operating point is seeded here and checked below before any figure is printed.
.nodeset v(xbias.nd)=0.45 v(xbias.nk)=0.9 v(vreg)=1.4 v(xldo.fb)=0.7

* Newton from the seeds, gmin stepping and source stepping can all run the divider's voltage
* coefficient away and stop at a nonsense point (vreg above vrec), so each operating point comes
* from a 200 us transient. A dc sweep of iload failed the same way between steps, so every load
* is a fresh operating point.
.control
optran 0 0 0 100n 200u 0
set low = 10
set high = 0
set valid = 1
foreach load 0.5u 0.75u 1u 1.25u 1.5u 1.75u 2u 2.25u 2.5u 2.75u 3u 3.25u 3.5u 3.75u 4u 4.25u 4.5u 4.75u 5u
  alter iload dc = $load
  op
  let bias_on = v(xbias.nd) gt 0.3
  let ratio_ok = abs(v(xldo.fb)/v(vreg) - 0.5) lt 0.01
  let rails_ok = (v(vreg) lt v(vrec)) and (v(vreg) gt 0)
  let out = v(vreg)
  if bias_on and ratio_ok and rails_ok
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
