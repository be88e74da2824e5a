* revtag top level
.subckt revtag rfp rfn vrec vreg vref tx rx vss

* RF PORT
xrect rfp rfn vrec vss rectifier
xenv rfp rfn venv vdref vss envdet
xmod rfp rfn tx vrec vss modulator

* SUPPLY
xlim vrec vref vss limiter
xbias vrec vss ibias_ldo ibias_comp bias
xldo vrec vref ibias_ldo vreg vss ldo

* DEMODULATOR
xcomp venv vdref ibias_comp rx vreg vss comp

* STORE AND RAIL CAPACITORS
* 500 pF carries 7 uA through a 3.1 us pulse with 43 mV of droop (275 units of 1.82 pF)
xstore vrec vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=275 m=275
* 100 pF supplies each logic clock edge (2 pC) within 20 mV (55 units)
xcreg vreg vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55
.ends revtag
