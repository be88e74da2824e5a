ldo_loop: loop gain of the regulator at one load, bias and ldo
.param iload=1.5u

* SUPPLY AND REFERENCE
vrec vrec 0 {vdd}
vref_source vref_source 0 0.70 ac 1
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

.nodeset v(xbias.nd)=0.45 v(xbias.nk)=0.9 v(vreg)=1.4 v(xldo.fb)=0.7

* Newton from the seeds, gmin stepping and source stepping can all run the divider's voltage
* coefficient away and stop at a nonsense point, so the operating point comes from a 200 us
* transient (optran below).

* LOOP GAIN
* The divider tap is no port of the ldo, so the loop cannot be cut in this deck. The reference
* drives the + input and the tap the - input of the same pair, so the tap follows the reference
* as H = T/(1+T), and T = H/(1-H). Near the crossing this matched a voltage injection at the
* tap on a copy of the cell within 1 degree (ff_hot 0.5 uA, tt 5 uA, ss_cold 0.5 uA).
* It holds only while vref reaches nothing in the cell but the input gate. Cascode gates tied
* to vref made this deck read crossovers of 57 to 180 kHz that the injection did not show.
.control
optran 0 0 0 100n 200u 0
op
let bias_on = v(xbias.nd) gt 0.3
let ratio_ok = abs(v(xldo.fb)/v(vreg) - 0.5) lt 0.01
if bias_on and ratio_ok
  ac dec 50 1 100meg
  let tap = v(xldo.fb)/v(vref)
  let loop = tap/(1 - tap)
  let loop_db = db(loop)
  let loop_deg = 180/PI*cph(loop)
  let last = length(loop_db) - 1
  if (loop_db[0] gt 0) and (loop_db[last] lt 0)
    meas ac dc_gain_db find loop_db at=1
    meas ac f_unity when loop_db=0 fall=1
    meas ac phase_unity find loop_deg when loop_db=0 fall=1
    let margin = 180 + phase_unity
    let ugf = f_unity/1e3
    echo "pm_deg = $&margin"
    echo "ugf_khz = $&ugf"
  else
    echo "no unity crossing of the loop gain between 1 Hz and 100 MHz"
  end
else
  echo "false operating point: vreg $&v(vreg), fb $&v(xldo.fb), bias diode $&v(xbias.nd)"
end
.endc
.end
