frontend: whole front end and its logic through a reader frame and the logic's backscatter reply at -8 dBm
.param pav_dbm = -8
.param iload = 5u
.param clock_width = 20n
.param max_step = 50p

.param vstore = 1.87
.include bench/antenna.inc
.include bench/wires.inc
.include bench/frame.inc
.include design/revtag.spice

xtag rfp rfn vrec vreg vref tx rx 0 revtag

* REFERENCE
* A nanowatt reference gives 0.70 V through about 1 Mohm.
vref_source vref_drive 0 0.7
rref vref_drive vref 1meg

* LOGIC
* tag_logic runs in Icarus through d_cosim, compiled from bench/cosim/tag_cosim.sv into the
* run's folder by the control block. Clock, reset and reply_start come from sources with
* real edges, rx enters through a gate input and a threshold at half the rail, and tx leaves
* through the output stage's 5 kohm.
* The clock leads the supply current's pulses by clock_lead, so that each tx edge is over
* before a pulse starts. With both on one instant the transient stalled at the reply's last
* edge at tt (timestep too small in the modulator's varactors).
vclock clock_level 0 pulse(0 {vreg} {clock_delay - clock_lead} {clock_edge} {clock_edge} {clock_period/2 - clock_edge} {clock_period})
crx rx 0 5f
ato_logic [clock_level reset_level rx reply_level] [clk rst_n rx_bit reply_start] to_logic
alogic [clk rst_n rx_bit reply_start] [tx_bit symbol_valid symbol1 symbol0] tag_logic
afrom_logic [tx_bit] [tx_drive] from_logic
rtx tx_drive tx 5k
.model to_logic adc_bridge(in_low={vreg/2} in_high={vreg/2})
.model tag_logic d_cosim simulation="ivlng" sim_args=["tag_cosim"]
.model from_logic dac_bridge(out_low=0 out_high={vreg} t_rise=5n t_fall=5n)

* the logic's supply current, a train of short pulses at each clock edge whose average is iload
iclock vreg 0 pulse(0 {iload*clock_period/clock_width} {clock_delay} 2n 2n {clock_width - 2n} {clock_period})
* the load's average in the operating point, handed over to the train at its first edge
iprecharge vreg 0 pwl(0 {iload} {clock_delay} {iload} {clock_delay + 1e-9} 0)

* CW STEADY STATE
* The store and the envelope nodes start precharged. vreg is left to the loop, because
* holding it in the operating point leaves the pass gate wherever the open loop puts it.
.include bench/seed.inc
.ic v(vrec)={vstore} v(xtag.vdref)=0.25 v(xtag.venv)=0.29

* only what the measurements read, to keep the run's memory small
.save v(vreg) v(vrec) v(rx) v(tx) v(rfp) v(rfn) i(vprobe_p) v(frame_settled) v(frame_reference) v(frame_backscatter) v(xtag.venv) v(xtag.vdref)
.tran 10n {frame_stop} 0 {max_step}

.control
* XSPICE devices lower trtol from 7 to 1 for the whole circuit, which nearly doubles the run time.
* Keep the analog benches' default, since the logic's events set their own breakpoints.
set xtrtol=7

* COMPILE THE LOGIC
* A stale compile is removed first. ngspice only warns when the file is missing and leaves
* the outputs at zero, which measure.frontend refuses.
shell rm -f tag_cosim
shell iverilog -g2012 -s tag_cosim -o tag_cosim $ROOT/bench/cosim/tag_cosim.sv $ROOT/rtl/fm0_encoder.sv $ROOT/rtl/rx_sync.sv $ROOT/rtl/pie_decoder.sv $ROOT/rtl/tag_logic.sv
run
eprint tx_bit symbol_valid symbol1 symbol0 > logic.txt

set wr_singlescale
set wr_vecnames

* REGULATED RAIL
let settled = v(frame_settled)[0]
meas tran vreg_low min v(vreg) from=$&settled
meas tran vreg_high max v(vreg) from=$&settled
echo "vreg_min = $&vreg_low"
echo "vreg_max = $&vreg_high"

* CARRIER WINDOWS
let reference_from = v(frame_reference)[0]
let first = floor(mean(time lt reference_from)*length(time))
let last = floor(mean(time lt reference_from + 1.2u)*length(time)) + 1
let vp = v(rfp)[first,last]
let vn = v(rfn)[first,last]
let ip = i(vprobe_p)[first,last]
let tcut = time[first,last]
let backscatter_from = v(frame_backscatter)[0]
let first = floor(mean(time lt backscatter_from)*length(time))
let last = length(time) - 1
let bsvp = v(rfp)[first,last]
let bsvn = v(rfn)[first,last]
let bsip = i(vprobe_p)[first,last]
let bstime = time[first,last]
let rx = v(rx)
let vreg = v(vreg)
let vrec = v(vrec)
let tx = v(tx)
setplot new
let time = tran1.tcut
let v(rfp) = tran1.vp
let v(rfn) = tran1.vn
let i(vprobe_p) = tran1.ip
setscale time
wrdata port_ref.txt v(rfp) v(rfn) i(vprobe_p)
setplot new
let time = tran1.bstime
let v(rfp) = tran1.bsvp
let v(rfn) = tran1.bsvn
let i(vprobe_p) = tran1.bsip
setscale time
wrdata port_bs.txt v(rfp) v(rfn) i(vprobe_p)

* SLOW SIGNALS
setplot tran1
let venv = v(xtag.venv)
let vdref = v(xtag.vdref)
linearize rx vreg vrec tx venv vdref
wrdata slow.txt rx vreg vrec tx venv vdref
.endc
.end
