"""Post script of the frontend bench: what the reader decodes from rx and hears back from the tag."""

import os

import numpy as np

from . import frame, reader
from .antenna import source_impedance
from .post import figure, main
from .waves import column, read_table

EARLY = 0.3e-6           # rx edge allowed before the carrier's 50% point
LATE = 1.2e-6            # and after it: comparator delay plus the envelope's fall
STATE_THRESHOLD = 0.1    # half the smallest |G1 - G2| the link must give


def decode(folder):
    slow_path = os.path.join(folder, "slow.txt")
    slow = read_table(slow_path)
    time = slow["time"]
    rx = column(slow, "rx", slow_path)
    vreg = column(slow, "vreg", slow_path)
    level = 0.5 * float(np.median(vreg))
    missed, added = reader.pulse_errors(time, rx, level, frame.pulses(), EARLY, LATE)

    za = source_impedance()
    ref_path = os.path.join(folder, "port_ref.txt")
    reference = reader.window_gammas(read_table(ref_path), [frame.reference_window()], za,
                                     ("v(rfp)", "v(rfn)"), "i(vprobe_p)")[0]
    bs_path = os.path.join(folder, "port_bs.txt")
    windows = frame.backscatter_windows()
    gammas = reader.window_gammas(read_table(bs_path), [(start, cycles) for start, cycles, _ in windows],
                                  za, ("v(rfp)", "v(rfn)"), "i(vprobe_p)")
    states = reader.backscatter_states(gammas, reference, STATE_THRESHOLD)
    expected = np.array([bit for _, _, bit in windows])
    wrong = int(np.count_nonzero(states != expected))
    return missed, added, wrong, reference, gammas


def measure(folder):
    missed, added, wrong, reference, gammas = decode(folder)
    figure("pulses_missed", missed)
    figure("pulses_added", added)
    figure("backscatter_wrong", wrong)
    figure("gamma_ref_mag", abs(reference))
    figure("dgamma_frame_min", float(np.min(np.abs(gammas - reference)[np.array(
        [bit for _, _, bit in frame.backscatter_windows()]) == 1])))
    figure("errors", missed + added + wrong)


if __name__ == "__main__":
    main(measure)
