"""Post script of the demod bench: reader pulses found on the carrier's envelope, and rx's errors against them."""

import os

import numpy as np

from . import reader
from .frontend import EARLY, LATE
from .post import figure, main
from .waves import WaveformError, column, read_table


def envelope_pulses(time, envelope, level=None):
    """(start, stop) of each low pulse of the envelope at a level, by default its 50% point.

    The envelope must start and end high.
    """
    if level is None:
        highest, lowest = float(np.max(envelope)), float(np.min(envelope))
        if highest - lowest < 0.05 * abs(highest):
            raise ValueError("the envelope has no low pulse")
        level = 0.5 * (highest + lowest)
    if envelope[0] <= level or envelope[-1] <= level:
        raise ValueError("the envelope must start and end above the pulse level")
    falling, rising = reader.crossings(time, envelope, level)
    if len(falling) != len(rising) or np.any(rising <= falling):
        raise ValueError("the envelope's falling and rising edges do not pair up")
    return list(zip(falling, rising))


def rx_errors(folder):
    path = os.path.join(folder, "slow.txt")
    table = read_table(path)
    time = table["time"]
    pulses = envelope_pulses(time, column(table, "v(env)", path))
    if not pulses:
        raise WaveformError(f"{path}: the envelope has no pulse")
    rx = column(table, "v(rx)", path)
    level = 0.5 * float(np.median(column(table, "v(vreg)", path)))
    missed, added = reader.pulse_errors(time, rx, level, pulses, EARLY, LATE)
    return len(pulses), missed, added


def measure(folder):
    count, missed, added = rx_errors(folder)
    figure("reader_pulses", count)
    figure("rx_errors", missed + added)


if __name__ == "__main__":
    main(measure)
