ldo_loop: loop gain of the regulator at one load, bias and ldo
.param iload=1.5u

* SUPPLY AND REFERENCE
vrec vrec 0 {vdd}
vref_source vref_source 0 0.70 ac 1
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
* operating point is checked below before any figure is printed. At ss_cold Newton can fail from
* the seeds and gmin or source stepping can then land on a false point of the divider, so the
* operating point is tried with source and then gmin stepping, first as it stands and then afresh.
.nodeset v(xbias.nd)=0.47 v(xbias.nk)={vdd-0.39} v(xbias.ns)=0.073 v(xbias.start)=0
.nodeset v(ibias_ldo)=0.80 v(ibias_comp)=0.37
.nodeset v(vreg)=1.4 v(xldo.fb)=0.70
.nodeset v(xldo.tail)=0.24 v(xldo.nb)=0.40 v(xldo.fold)=0.40 v(xldo.fold2)=0.40
.nodeset v(xldo.mirror)={vdd-0.95} v(xldo.gate)={vdd-0.83} v(xldo.gate_rc)={vdd}

* LOOP GAIN
* The divider tap is no port of the ldo, so the loop cannot be cut in this deck. The reference
* drives the + input and the tap the - input of the same pair, so the tap follows the reference
* as H = T/(1+T), and T = H/(1-H). Near the crossing this matched a voltage injection at the
* tap on a copy of the cell within 1 degree (ff_hot 0.5 uA, tt 5 uA, ss_cold 0.5 uA).
* It holds only while vref reaches nothing in the cell but the input gate. Cascode gates tied
* to vref made this deck read crossovers of 57 to 180 kHz that the injection did not show.
.control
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
if ok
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
    set wr_singlescale
    set wr_vecnames
    wrdata loop.txt loop_db loop_deg
    let below = loop_deg lt -180
    if vecmax(below) gt 0
      meas ac gain_at_flip find loop_db when loop_deg=-180 fall=1
      let gain_margin = -gain_at_flip
      echo "gm_db = $&gain_margin"
    else
      echo "gm_db: the phase of the loop gain stays above -180 deg up to 100 MHz"
    end
  else
    echo "no unity crossing of the loop gain between 1 Hz and 100 MHz"
  end

  * OUTPUT NOISE
  * An estimate from .noise at the operating point, the bench's 1 Mohm reference resistor
  * included. At 20 points a decade from 10 Hz, points 40 and 80 are 1 kHz and 100 kHz.
  noise v(vreg) vref_source dec 20 10 10meg
  setplot noise1
  let nv_1k = onoise_spectrum[40]*1e9
  let nv_100k = onoise_spectrum[80]*1e9
  echo "noise_1k_nv = $&nv_1k"
  echo "noise_100k_nv = $&nv_100k"
  setplot noise2
  let total_uv = onoise_total*1e6
  echo "noise_uv = $&total_uv"
else
  echo "false operating point: vreg $&v(vreg), fb $&v(xldo.fb), bias diode $&v(xbias.nd)"
end
.endc
.end
