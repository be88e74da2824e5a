"""Post script of the frontend bench: what the logic recovers from rx, and what the reader hears back from the tag.

`python3 -m measure.frontend --source FOLDER` reads the frontend_source bench, whose tx comes from a source
and whose rx is decoded here in place of the logic.
"""

import os
import sys

import numpy as np

from . import frame, reader
from .antenna import source_impedance
from .post import figure, main
from .waves import WaveformError, column, read_table

EARLY = 0.3e-6           # rx edge allowed before the carrier's 50% point
LATE = 1.2e-6            # and after it: comparator delay plus the envelope's fall
STATE_THRESHOLD = 0.1    # half the smallest |G1 - G2| the link must give
RECOVERY = 1.0e-6        # the store keeps falling this long after a pulse ends
SYMBOL_LATE = LATE + 7 * frame.clock_period()  # rx rises, then 6 clocks of synchroniser, deglitch and decoder
TX_TOLERANCE = 20e-9     # the logic's tx edge against the clock edge that the frame expects
STATES = "01U"


def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"{at:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(at, time, values))


def delimiter_margin(time, venv, vdref, end):
    """vdref above venv at the end of the delimiter: what holds rx low besides the hysteresis."""
    return value_at(time, vdref, end) - value_at(time, venv, end)


def store_figures(time, vrec, pulses, drift_window):
    """Highest vrec, its largest droop over one data-0 pulse, and its drift across drift_window."""
    droops = []
    for start, stop in pulses:
        inside = (time >= start) & (time <= stop + RECOVERY)
        if not np.any(inside):
            raise ValueError(f"no samples in the pulse at {start:g} s")
        droops.append(value_at(time, vrec, start) - float(np.min(vrec[inside])))
    first, last = drift_window
    drift = value_at(time, vrec, last) - value_at(time, vrec, first)
    return float(np.max(vrec)), max(droops), drift


def read_events(path):
    """Names and (time, states) rows of an eprint table of digital nodes, one row per change.

    Each state is 0, 1 or U. Rows at one instant are merged into the last of them.
    """
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such event file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    heads = [index for index, line in enumerate(lines) if line.strip() == "Time or Step"]
    if len(heads) != 1:
        raise WaveformError(f"{path}: no event table")
    number = heads[0] + 1
    names = []
    while number < len(lines) and lines[number].strip():
        names.append(lines[number].strip())
        number += 1
    if not names:
        raise WaveformError(f"{path}: event table has no nodes")

    rows = []
    for number in range(number, len(lines)):
        words = lines[number].split()
        if not words:
            continue
        if words[0].startswith("****"):
            break
        if len(words) != len(names) + 1:
            raise WaveformError(f"{path}:{number + 1}: {len(words)} columns, table has {len(names) + 1}")
        try:
            time = float(words[0])
        except ValueError:
            raise WaveformError(f"{path}:{number + 1}: not a time in '{lines[number].strip()}'") from None
        if any(len(word) != 2 or word[0] not in STATES for word in words[1:]):
            raise WaveformError(f"{path}:{number + 1}: not a digital state in '{lines[number].strip()}'")
        if rows and time < rows[-1][0]:
            raise WaveformError(f"{path}:{number + 1}: time goes back")
        states = tuple(word[0] for word in words[1:])
        if rows and time == rows[-1][0]:
            rows[-1] = (time, states)
        else:
            rows.append((time, states))
    if not rows:
        raise WaveformError(f"{path}: event table has no rows")
    return names, rows


def node_states(names, rows, name, path="events"):
    if name not in names:
        raise WaveformError(f"{path}: no node {name} (has {', '.join(names)})")
    index = names.index(name)
    return [(time, states[index]) for time, states in rows]


def recovered_symbols(names, rows, path="events"):
    """(time, code) of each symbol that the logic flags with symbol_valid; code is None where a bit is unknown."""
    valid = node_states(names, rows, "symbol_valid", path)
    high = node_states(names, rows, "symbol1", path)
    low = node_states(names, rows, "symbol0", path)
    symbols = []
    previous = None
    for (time, flag), (_, bit1), (_, bit0) in zip(valid, high, low):
        code = 2 * int(bit1) + int(bit0) if bit1 in "01" and bit0 in "01" else None
        now = (flag, code)
        if flag != "0" and now != previous:
            symbols.append((time, code if flag == "1" else None))
        previous = now
    return symbols


def symbol_errors(recovered, expected, late=SYMBOL_LATE):
    """Symbols lost, added and wrong.

    Each expected (time, code) must be answered by exactly one recovered symbol within
    (time, time + late]. A second one there counts as added, as does one outside every window.
    """
    used = [False] * len(recovered)
    lost = wrong = added = 0
    for at, code in expected:
        inside = [index for index, (time, _) in enumerate(recovered)
                  if at < time <= at + late and not used[index]]
        if not inside:
            lost += 1
            continue
        for index in inside:
            used[index] = True
        if recovered[inside[0]][1] != code:
            wrong += 1
        added += len(inside) - 1
    added += used.count(False)
    return lost, added, wrong


def tx_edge_errors(tx, expected, tolerance=TX_TOLERANCE):
    """Expected (time, level) tx edges that the logic missed, plus tx changes that none explains."""
    changes = [(time, state) for (time, state), (_, before) in zip(tx[1:], tx[:-1]) if state != before]
    used = [False] * len(changes)
    missed = 0
    for at, level in expected:
        match = [index for index, (time, state) in enumerate(changes)
                 if abs(time - at) <= tolerance and state == str(level) and not used[index]]
        if match:
            used[match[0]] = True
        else:
            missed += 1
    return missed + used.count(False)


def expected_tx_edges():
    """(time, level) of each edge of the reply at the logic's clock edge that launches it."""
    start = frame.TX_START - frame.CLOCK_LEAD
    edges = []
    level = 0
    for index, bit in enumerate(frame.FM0_LEVELS):
        if bit != level:
            edges.append((start + index * frame.half_symbol(), bit))
            level = bit
    if level:
        edges.append((start + len(frame.FM0_LEVELS) * frame.half_symbol(), 0))
    return edges


def logic_errors(folder):
    """Symbols lost, added and wrong, and misplaced tx edges, from the logic's own outputs."""
    path = os.path.join(folder, "logic.txt")
    names, rows = read_events(path)
    outputs = [states for time, states in rows if time > 0]
    if not any("1" in states for states in outputs):
        raise WaveformError(f"{path}: the logic's outputs never moved, so it did not run")
    symbols = recovered_symbols(names, rows, path)
    lost, added, wrong = symbol_errors(symbols, frame.expected_symbols())
    tx = node_states(names, rows, "tx_bit", path)
    return symbols, (lost, added, wrong), tx_edge_errors(tx, expected_tx_edges())


def decode(folder):
    slow_path = os.path.join(folder, "slow.txt")
    slow = read_table(slow_path)
    time = slow["time"]
    rx = column(slow, "rx", slow_path)
    vreg = column(slow, "vreg", slow_path)
    vrec = column(slow, "vrec", slow_path)
    store = store_figures(time, vrec, frame.data_pulses(), frame.drift_window())
    margin = delimiter_margin(time, column(slow, "venv", slow_path), column(slow, "vdref", slow_path),
                              frame.delimiter_end())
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
    return missed, added, wrong, reference, gammas, store, margin


def analog_figures(folder):
    missed, added, wrong, reference, gammas, store, margin = decode(folder)
    figure("delim_margin_mv", 1000 * margin)
    vrec_max, droop, drift = store
    figure("vrec_max", vrec_max)
    figure("vrec_droop_mv", 1000 * droop)
    figure("vrec_drift_mv", 1000 * drift)
    figure("pulses_missed", missed)
    figure("pulses_added", added)
    figure("backscatter_wrong", wrong)
    figure("gamma_ref_mag", abs(reference))
    figure("dgamma_frame_min", float(np.min(np.abs(gammas - reference)[np.array(
        [bit for _, _, bit in frame.backscatter_windows()]) == 1])))
    return missed, added, wrong


def use_run_frame(folder):
    """Set measure.frame to the symbol count of the run's own deck, where the folder holds one.

    The long command frame runs the same deck with a longer frame include.
    """
    path = os.path.join(folder, "run.sp")
    if not os.path.isfile(path):
        return
    with open(path) as handle:
        counts = [line.split("=")[1].strip() for line in handle if line.startswith(".param frame_symbols")]
    if len(counts) != 1 or not counts[0].isdigit():
        raise ValueError(f"{path}: no single '.param frame_symbols = N' line")
    frame.configure(int(counts[0]))


def measure(folder):
    use_run_frame(folder)
    symbols, (lost, added, wrong), tx_wrong = logic_errors(folder)
    backscatter_wrong = analog_figures(folder)[2]
    figure("symbols_recovered", len(symbols))
    figure("symbols_lost", lost)
    figure("symbols_added", added)
    figure("symbols_wrong", wrong)
    figure("tx_edges_wrong", tx_wrong)
    figure("errors", lost + added + wrong + tx_wrong + backscatter_wrong)


def measure_source(folder):
    use_run_frame(folder)
    missed, added, wrong = analog_figures(folder)
    figure("errors", missed + added + wrong)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--source"]:
        del sys.argv[1]
        main(measure_source)
    else:
        main(measure)
