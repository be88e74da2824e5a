* ANTENNA
* Two half-sources around ground, each with Ra/2 and L/2, so the port is balanced.
* The bench drives node env (1 is full carrier, 0.1 is a 90% PIE low) and reads the
* port current through vprobe_p and vprobe_n.
.param fc = 915e6
* Conjugate match to the loaded port (extracted rectifier core, envdet, modulator with tx low,
* wire loads) at tt, -8 dBm, with vrec held at 1.7 V. Ra + rloss and w*La were set to the real
* part and the negated imaginary part of the port impedance read at the carrier, and iterated
* until the pair moved by under 1%. The port then reflects under 0.01.
.param ra = 502
.param la = 283.2n
.param rloss = {2*3.14159265*fc*la/30}
.param pav = {1e-3*pwr(10, pav_dbm/10)}
.param vsource = {sqrt(8*ra*pav)}

bsource_p src_p 0 v = {0.5*vsource}*v(env)*sin(2*3.14159265*fc*time)
bsource_n src_n 0 v = {-0.5*vsource}*v(env)*sin(2*3.14159265*fc*time)
rant_p src_p ind_p {ra/2}
rant_n src_n ind_n {ra/2}
lant_p ind_p loss_p {la/2}
lant_n ind_n loss_n {la/2}
rloss_p loss_p probe_p {rloss/2}
rloss_n loss_n probe_n {rloss/2}
vprobe_p probe_p rfp 0
vprobe_n probe_n rfn 0
