demod: envelope detector and comparator from the antenna through a delimiter and data-0 symbols
.param pav_dbm = -8
* Restated from antenna.inc, because signoff checks that the deck itself uses pav_dbm
.param pav = {1e-3*pwr(10,pav_dbm/10)}

* FRAME
* CW from empty envelope nodes, then a delimiter, three data-0 symbols and a CW tail in
* which vdref settles. Times are the 50% points of the carrier's envelope.
.param lead_in = 5u delimiter = 12.5u tari = 6.25u pulse = 3.1u edge = 0.5u depth = 0.9
.param delimiter_end = {lead_in + delimiter}
.param first_pulse = {delimiter_end + tari - pulse}
.param tail = 7u
.param stop = {delimiter_end + 3*tari + tail}
.param low = {1 - depth}
.csparam lead_in = {lead_in}
.csparam delimiter_end = {delimiter_end}
.csparam first_pulse = {first_pulse}
.csparam tari = {tari}
.csparam edge = {edge}
.csparam stop = {stop}

.include bench/antenna.inc
.include bench/wires.inc

* RF PORT
xrect rfp rfn vrec 0 rectifier
xenv rfp rfn venv vdref 0 envdet
xmod rfp rfn tx vrec 0 modulator

* DEMODULATOR
xbias vrec 0 ibias_ldo ibias_comp bias
xcomp venv vdref ibias_comp rx vreg 0 comp

* SUPPLIES
* The store and the regulated rail are held, so the run shows the demodulator alone.
* The bias output that feeds the LDO ends on its mirror's gate level.
vstore vrec 0 {vdd}
vregulated vreg 0 {vreg}
vldo_mirror ibias_ldo 0 0.6
vtx tx_drive 0 0
rtx tx_drive tx 5k

* LOGIC LOAD
xload_n rx_b rx 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
xload_p rx_b rx vreg vreg sky130_fd_pr__pfet_01v8 W=1 L=0.15
cwire_rx rx 0 5f

* CARRIER ENVELOPE
venvelope env 0 pwl(0 1 {lead_in - edge/2} 1 {lead_in + edge/2} {low}
+ {delimiter_end - edge/2} {low} {delimiter_end + edge/2} 1
+ {first_pulse - edge/2} 1 {first_pulse + edge/2} {low} {first_pulse + pulse - edge/2} {low} {first_pulse + pulse + edge/2} 1
+ {first_pulse + tari - edge/2} 1 {first_pulse + tari + edge/2} {low} {first_pulse + tari + pulse - edge/2} {low} {first_pulse + tari + pulse + edge/2} 1
+ {first_pulse + 2*tari - edge/2} 1 {first_pulse + 2*tari + edge/2} {low} {first_pulse + 2*tari + pulse - edge/2} {low} {first_pulse + 2*tari + pulse + edge/2} 1)

* START STATE
* The bias core starts running and the latch starts with rx high, since the carrier is on
* from the first cycle. venv and vdref start empty.
.nodeset v(xbias.nd)=0.47 v(xbias.nk)=1.4
.ic v(xcomp.x1)=0 v(xcomp.x2)=0.4 v(venv)=0 v(vdref)=0

.save v(env) v(venv) v(vdref) v(rx) v(vreg)
* Largest step 50 ps: 100 ps moved vdref_offset_mv by 2 mV and the margin by 1 mV at tt,
* and saved only 16% of the run
.tran 10n {stop} 0 50p

.control
run

* DELIMITER
* vdref must stay above venv until the carrier comes back.
let delimiter_low = delimiter_end - edge/2
let window_start = delimiter_low - 1e-6
let gap = v(vdref) - v(venv)
meas tran delimiter_gap min gap from=$&window_start to=$&delimiter_low
let margin = delimiter_gap*1000
echo "delim_margin_mv = $&margin"

* ENVELOPE FALL
* venv before each carrier fall against venv 0.5 us after the pulse's 50% point
let starts = vector(4)
let starts[0] = lead_in
let k = 1
while k < 4
  let starts[k] = first_pulse + (k - 1)*tari
  let k = k + 1
end
let fall = 1
let k = 0
while k < 4
  let before = starts[k] - edge/2
  let after = starts[k] + 0.5e-6
  meas tran venv_before find v(venv) at=$&before
  meas tran venv_after find v(venv) at=$&after
  if k eq 0
    let fall = venv_before - venv_after
  end
  if venv_before - venv_after < fall
    let fall = venv_before - venv_after
  end
  let k = k + 1
end
let fall_mv = fall*1000
echo "venv_fall_mv = $&fall_mv"

* CW LEVELS
let cw_end = stop
let cw_start = cw_end - 0.5e-6
meas tran venv_top max v(venv)
meas tran venv_average avg v(venv) from=$&cw_start to=$&cw_end
meas tran vdref_average avg v(vdref) from=$&cw_start to=$&cw_end
let offset = (venv_average - vdref_average)*1000
echo "venv_max_v = $&venv_top"
echo "vdref_offset_mv = $&offset"

* RX FOR THE POST SCRIPT
set wr_singlescale
set wr_vecnames
linearize v(env) v(rx) v(vreg)
wrdata slow.txt v(env) v(rx) v(vreg)
.endc
.end
