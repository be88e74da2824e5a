"""The frontend bench's frame: CW lead-in, a delimiter, data-0 PIE symbols, then FM0 backscatter on tx.

Run as `python3 -m measure.frame > bench/frame.inc` to write the bench's sources and the logic's clock.
"""

LEAD_IN = 2e-6           # CW from the precharged state
DELIMITER = 12.5e-6      # low pulse that opens every reader command
TARI = 6.25e-6           # data-0 symbol
PULSE = 3.1e-6           # low pulse at its 50% points
EDGE = 0.5e-6            # reader's 10-90 edge, taken as a linear ramp
DEPTH = 0.9              # carrier falls to 10% of its amplitude
SYMBOLS = 2
BLF = 640e3
FM0_LEVELS = (1, 1, 0, 1)               # data 1, 0 from a high start
DATA_START = LEAD_IN + DELIMITER
REPLY_GAP = 1.0e-6       # from the end of the last data symbol to the reply's first edge
TX_EDGE = 5e-9
CLOCK_HZ = 2.56e6
CLOCK_EDGE = 2e-9
CLOCK_LEAD = 10e-9       # the logic's clock edges come this long before the supply current's pulses
RESET_RELEASE = 1.0e-6   # rst_n rises at the first falling clock edge after this
DELIMITER_SYMBOL = 1     # the logic's codes
DATA0_SYMBOL = 2
SETTLE = 0.45e-6         # backscatter window starts this long after each tx edge
CARRIER_HZ = 915e6


def configure(symbols):
    """Set the number of data-0 symbols; the reply and the run's end follow the last of them."""
    global SYMBOLS, TX_START, STOP
    SYMBOLS = symbols
    TX_START = DATA_START + SYMBOLS * TARI + REPLY_GAP
    STOP = TX_START + len(FM0_LEVELS) / (2 * BLF) + 0.1e-6


configure(SYMBOLS)


def data_pulses():
    """(start, stop) of each data-0 low pulse at the 50% points of the carrier's envelope."""
    result = []
    for symbol in range(SYMBOLS):
        start = DATA_START + symbol * TARI + (TARI - PULSE)
        result.append((start, start + PULSE))
    return result


def pulses():
    """The delimiter followed by the data-0 pulses."""
    return [(LEAD_IN, LEAD_IN + DELIMITER)] + data_pulses()


def delimiter_end():
    """Last instant of the delimiter before the carrier's rising edge begins."""
    return LEAD_IN + DELIMITER - EDGE / 2


def drift_window():
    """Ends of the last two data-0 symbols, where the store's droop is deepest in each."""
    return DATA_START + (SYMBOLS - 1) * TARI, DATA_START + SYMBOLS * TARI


def envelope_points():
    points = [(0.0, 1.0)]
    low = 1 - DEPTH
    for start, stop in pulses():
        points += [(start - EDGE / 2, 1.0), (start + EDGE / 2, low),
                   (stop - EDGE / 2, low), (stop + EDGE / 2, 1.0)]
    return points


def half_symbol():
    return 1 / (2 * BLF)


def clock_period():
    return 1 / CLOCK_HZ


def clock_delay():
    """First pulse of the logic's supply current, placed so that a pulse starts on TX_START.

    The logic's clock runs CLOCK_LEAD ahead of the pulses, and the encoder's tx edges follow its
    rising edges, so the backscatter windows follow the clock.
    """
    period = clock_period()
    return TX_START - period * int(TX_START / period)


def logic_clock_delay():
    return clock_delay() - CLOCK_LEAD


def reset_release():
    period = clock_period()
    edges = int((RESET_RELEASE - logic_clock_delay()) / period) + 1
    return logic_clock_delay() + edges * period + period / 2


def reply_start_pulse():
    """reply_start is high across the single rising edge of the logic's clock one period before TX_START.

    The encoder raises tx one clock after the edge that samples reply_start high.
    """
    period = clock_period()
    return TX_START - 1.5 * period, TX_START - 0.5 * period


def expected_symbols():
    """(time, code) of each symbol that the logic must recover, at the end of its carrier pulse."""
    codes = [DELIMITER_SYMBOL] + [DATA0_SYMBOL] * SYMBOLS
    return [(stop, code) for (_, stop), code in zip(pulses(), codes)]


def tx_points():
    points = [(0.0, 0.0), (TX_START - TX_EDGE, 0.0)]
    level = 0
    for index, bit in enumerate(FM0_LEVELS):
        edge = TX_START + index * half_symbol()
        if bit != level:
            points += [(edge, bit)] if index == 0 else [(edge - TX_EDGE, level), (edge, bit)]
            level = bit
    end = TX_START + len(FM0_LEVELS) * half_symbol()
    if level:
        points += [(end - TX_EDGE, 1), (end, 0)]
    return points


def backscatter_windows():
    """(start, cycles, tx level) of each half-symbol's steady window."""
    cycles = int((half_symbol() - SETTLE) * CARRIER_HZ) - 1
    return [(TX_START + index * half_symbol() + SETTLE, cycles, bit)
            for index, bit in enumerate(FM0_LEVELS)]


def settled_time():
    """Start of the rail's judged window: the store and the regulator have settled by then."""
    return LEAD_IN - 1.0e-6


def reference_window():
    """A CW window at the end of the lead-in, tx low, for the unmodulated reflection."""
    cycles = int(1.0e-6 * CARRIER_HZ)
    return LEAD_IN - 1.5e-6, cycles


def _pwl(points, scale=None):
    """A PWL source's text; with scale, each level is written as {level*scale}."""
    if scale:
        body = " ".join(f"{t * 1e6:.4f}u {{{v:.3g}*{scale}}}" for t, v in points)
    else:
        body = " ".join(f"{t * 1e6:.4f}u {v:.3g}" for t, v in points)
    return f"pwl({body})"


def include_text():
    lines = [
        "* FRAME",
        "* Generated by `python3 -m measure.frame`; edit measure/frame.py, not this file.",
        f".param frame_stop = {STOP * 1e6:.4f}u",
        f".param frame_symbols = {SYMBOLS}",
        f".param clock_period = {clock_period() * 1e9:.4f}n",
        f".param clock_delay = {clock_delay() * 1e9:.4f}n",
        f".param clock_edge = {CLOCK_EDGE * 1e9:.4f}n",
        f".param clock_lead = {CLOCK_LEAD * 1e9:.4f}n",
        f"vframe_settled frame_settled 0 {settled_time() * 1e6:.4f}u",
        f"vframe_reference frame_reference 0 {(reference_window()[0] - 0.1e-6) * 1e6:.4f}u",
        f"vframe_backscatter frame_backscatter 0 {(TX_START - 0.1e-6) * 1e6:.4f}u",
        f"venvelope env 0 {_pwl(envelope_points())}",
    ]
    release = reset_release()
    lines.append(f"vreset reset_level 0 {_pwl([(0.0, 0), (release, 0), (release + CLOCK_EDGE, 1)], 'vreg')}")
    rise, fall = reply_start_pulse()
    reply = [(0.0, 0), (rise, 0), (rise + CLOCK_EDGE, 1), (fall, 1), (fall + CLOCK_EDGE, 0)]
    lines.append(f"vreply reply_level 0 {_pwl(reply, 'vreg')}")
    lines += ["* the reply as a source, for benches without the logic",
              ".subckt frame_tx tx_source",
              f"vtx tx_source 0 {_pwl(tx_points(), 'vreg')}",
              ".ends frame_tx"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="Write the frontend bench's frame sources.")
    parser.add_argument("--symbols", type=int, default=SYMBOLS, help="data-0 symbols after the delimiter")
    configure(parser.parse_args().symbols)
    print(include_text(), end="")
