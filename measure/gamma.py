"""Post script of the gamma bench: reflection in the two data states."""

import os

from .post import figure, main
from .antenna import source_impedance
from . import carrier
from .waves import read_table


def state_gamma(path, za):
    table = read_table(path)
    time = table["time"]
    cycles = int((time[-1] - time[0]) * carrier.CARRIER_HZ * (1 - 1e-9))
    start = time[-1] - cycles / carrier.CARRIER_HZ
    v = carrier.phasor(time, table["v(rfp)"] - table["v(rfn)"], start, cycles)
    i = carrier.phasor(time, table["i(vprobe_p)"], start, cycles)
    return carrier.reflection(carrier.impedance(v, i), za)


def measure(folder):
    za = source_impedance()
    low = state_gamma(os.path.join(folder, "port_low.txt"), za)
    high = state_gamma(os.path.join(folder, "port_high.txt"), za)
    figure("gamma_low_mag", abs(low))
    figure("gamma_high_mag", abs(high))
    figure("dgamma", abs(low - high))


if __name__ == "__main__":
    main(measure)
