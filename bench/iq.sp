iq test
xlim vrec 0 0 limiter
vdd vrec 0 {vdd}
.tran 1n 10n
.control
run
meas tran iq_ua avg i(vdd) from=1n to=10n
let x = -iq_ua*1e6
echo "iq_ua = $&x"
.endc
.end
