"""Port impedance, match and efficiency from one steady carrier window."""

import math

from . import carrier
from .antenna import source_impedance
from .waves import column, read_table


def port_figures(path, cycles=None, za=None):
    """Figures of a wrdata file with time, v(rfp), v(rfn), i(vprobe_p) and optionally vrec and its current."""
    table = read_table(path)
    time = table["time"]
    if cycles is None:
        cycles = int((time[-1] - time[0]) * carrier.CARRIER_HZ * (1 - 1e-9))
    start = time[-1] - cycles / carrier.CARRIER_HZ
    voltage = column(table, "v(rfp)", path) - column(table, "v(rfn)", path)
    current = column(table, "i(vprobe_p)", path)
    v = carrier.phasor(time, voltage, start, cycles)
    i = carrier.phasor(time, current, start, cycles)
    z = carrier.impedance(v, i)
    rp, cp = carrier.parallel_rc(z)
    za = source_impedance() if za is None else za
    gamma = carrier.reflection(z, za)
    figures = {
        "z_re_ohm": z.real,
        "z_im_ohm": z.imag,
        "rp_kohm": rp / 1e3,
        "cp_pf": cp * 1e12,
        "q_chip": 2 * math.pi * carrier.CARRIER_HZ * rp * cp,
        "gamma_mag": abs(gamma),
        "p_in_uw": carrier.delivered_power(v, i) * 1e6,
    }
    if "v(vrec)" in table and "i(vhold)" in table:
        stop = time[-1]
        p_out = carrier.average(time, table["v(vrec)"] * table["i(vhold)"], start, stop)
        figures["efficiency_pct"] = 100 * p_out / carrier.delivered_power(v, i)
    return figures
