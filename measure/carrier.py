"""Phasors at the carrier from steady-state transients, and the port quantities built on them."""

import math

import numpy as np

from .waves import WaveformError

CARRIER_HZ = 915e6


def window(time, start, cycles, frequency=CARRIER_HZ):
    """Start and stop of a window of a whole number of carrier cycles, checked against the record."""
    if cycles < 1 or int(cycles) != cycles:
        raise ValueError(f"cycles must be a positive whole number, not {cycles}")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise WaveformError(
            f"window {start:.4g} to {stop:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    return start, stop


def _slice(time, values, start, stop):
    """Samples inside [start, stop], with both ends interpolated in."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return t, v


def phasor(time, values, start, cycles, frequency=CARRIER_HZ):
    """Peak phasor of the fundamental, x(t) = Re(X exp(j w t)), by trapezoidal Fourier integration."""
    start, stop = window(time, start, cycles, frequency)
    t, v = _slice(time, values, start, stop)
    kernel = v * np.exp(-2j * math.pi * frequency * t)
    return 2 * np.trapezoid(kernel, t) / (stop - start)


def average(time, values, start, stop):
    t, v = _slice(time, values, start, stop)
    return np.trapezoid(v, t) / (stop - start)


def impedance(voltage, current):
    if abs(current) == 0:
        raise WaveformError("no carrier current at the port")
    return voltage / current


def parallel_rc(z, frequency=CARRIER_HZ):
    """Parallel resistance and capacitance of an impedance; a negative C means inductive."""
    y = 1 / z
    if y.real <= 0:
        raise WaveformError(f"port conductance {y.real:.3g} S is not positive")
    return 1 / y.real, y.imag / (2 * math.pi * frequency)


def antenna_impedance(ra, la, q=30.0, frequency=CARRIER_HZ):
    """Source impedance of the bench antenna: Ra, L and the inductor's loss at Q."""
    reactance = 2 * math.pi * frequency * la
    return complex(ra + reactance / q, reactance)


def reflection(z, za):
    """Power-wave reflection coefficient of load z against source za."""
    return (z - za.conjugate()) / (z + za)


def delivered_power(voltage, current):
    """Carrier power into the port from peak phasors."""
    return 0.5 * (voltage * current.conjugate()).real
