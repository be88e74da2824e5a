"""The reader's view of a frame: PIE pulses recovered on rx, and backscatter read at the antenna."""

import numpy as np

from . import carrier


def crossings(time, values, level):
    """Times of falling and rising crossings of a level, linearly interpolated."""
    above = values > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    falling, rising = [], []
    for index in change:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        (rising if v1 > v0 else falling).append(at)
    return np.array(falling), np.array(rising)


def pulse_errors(time, rx, level, pulses, early, late):
    """Reader pulses that rx missed, and rx pulses that no reader pulse explains.

    pulses holds (start, stop) of each low pulse of the carrier at its 50% points. rx must fall
    once between start - early and start + late, and rise once between stop - early and
    stop + late. Every other edge of rx counts as added.
    """
    falling, rising = crossings(time, rx, level)
    used_fall = np.zeros(len(falling), bool)
    used_rise = np.zeros(len(rising), bool)
    missed = 0
    for start, stop in pulses:
        fall = np.nonzero((falling >= start - early) & (falling <= start + late) & ~used_fall)[0]
        rise = np.nonzero((rising >= stop - early) & (rising <= stop + late) & ~used_rise)[0]
        if len(fall) == 1 and len(rise) == 1:
            used_fall[fall] = True
            used_rise[rise] = True
        else:
            missed += 1
    added = int(np.count_nonzero(~used_fall))
    added += int(np.count_nonzero(~used_rise))
    return missed, added


def window_gammas(table, windows, za, v_names, i_name):
    """Reflection coefficient in each (start, cycles) window, from the port voltage and current."""
    time = table["time"]
    voltage = table[v_names[0]] - table[v_names[1]]
    current = table[i_name]
    gammas = []
    for start, cycles in windows:
        v = carrier.phasor(time, voltage, start, cycles)
        i = carrier.phasor(time, current, start, cycles)
        gammas.append(carrier.reflection(carrier.impedance(v, i), za))
    return np.array(gammas)


def backscatter_states(gammas, reference, threshold):
    """1 where a window's reflection lies further than threshold from the unmodulated reference."""
    return (np.abs(np.asarray(gammas) - reference) > threshold).astype(int)
