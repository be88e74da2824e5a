import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from measure import carrier, demod, frame, frontend, reader
from measure.port import port_figures
from measure.waves import WaveformError, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
F = carrier.CARRIER_HZ
W = 2 * math.pi * F


def sampled(cycles=20, points=64, start=0.0):
    return start + np.arange(cycles * points + 1) / (points * F)


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# LINEAR LOADS IN NGSPICE

def simulate_load(tmp_path, **values):
    with open(os.path.join(CASES, "linear_load.sp")) as handle:
        deck = handle.read().replace("../../bench/", os.path.join(ROOT, "bench") + "/")
    params = " ".join(f"{name} = {value}" for name, value in values.items())
    deck = deck.replace(".param rseries = 40 cseries = 0.5p rshunt = 1e12 cshunt = 1f", f".param {params}")
    assert params in deck
    path = tmp_path / "load.sp"
    path.write_text(deck)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return port_figures(str(tmp_path / "port.txt"), za=complex(30, 345))


def expected(rseries, cseries, rshunt, cshunt):
    z_series = rseries + 1 / (1j * W * cseries)
    return 1 / (1 / z_series + 1 / rshunt + 1j * W * cshunt)


@pytest.mark.parametrize("values", [
    {"rseries": 40, "cseries": 0.5e-12, "rshunt": 1e12, "cshunt": 1e-18},
    {"rseries": 1e-3, "cseries": 1e-6, "rshunt": 3000, "cshunt": 0.5e-12},
])
def test_linear_load_through_antenna(tmp_path, values):
    figures = simulate_load(tmp_path, **values)
    z = complex(figures["z_re_ohm"], figures["z_im_ohm"])
    want = expected(**values)
    assert abs(z - want) / abs(want) < 0.01
    assert abs(z.real - want.real) / want.real < 0.01


# SYNTHETIC WAVEFORMS

def test_phasor_amplitude_and_phase():
    t = sampled()
    x = 0.8 * np.cos(W * t + 0.3)
    p = carrier.phasor(t, x, 0.0, 20)
    assert abs(p) == pytest.approx(0.8, rel=1e-3)
    assert np.angle(p) == pytest.approx(0.3, abs=1e-3)


def test_phasor_ignores_dc_and_harmonics():
    t = sampled()
    x = 1.6 + 0.5 * np.cos(W * t) + 0.2 * np.cos(2 * W * t)
    assert abs(carrier.phasor(t, x, 0.0, 20)) == pytest.approx(0.5, rel=1e-3)


def test_phasor_window_outside_record():
    t = sampled(cycles=5)
    with pytest.raises(WaveformError):
        carrier.phasor(t, np.cos(W * t), 0.0, 6)


def test_capacitive_load_has_negative_reactance():
    t = sampled()
    v = np.cos(W * t)
    i = 1e-3 * np.cos(W * t + 0.5)
    z = carrier.impedance(carrier.phasor(t, v, 0, 20), carrier.phasor(t, i, 0, 20))
    rp, cp = carrier.parallel_rc(z)
    assert z.imag < 0 and cp > 0
    assert abs(z) == pytest.approx(1000, rel=1e-3)


def test_inductive_load_has_positive_reactance():
    t = sampled()
    z = carrier.impedance(carrier.phasor(t, np.cos(W * t), 0, 20),
                          carrier.phasor(t, 1e-3 * np.cos(W * t - 0.5), 0, 20))
    assert z.imag > 0
    assert carrier.parallel_rc(z)[1] < 0


def test_reflection_sign_and_match():
    za = complex(30, 345)
    assert abs(carrier.reflection(za.conjugate(), za)) < 1e-12
    assert carrier.reflection(complex(10, -345), za).real < 0
    assert carrier.reflection(complex(90, -345), za).real > 0
    assert abs(carrier.reflection(za, za)) > 0.9


def test_delivered_power_of_a_resistor():
    v = 0.8 + 0j
    assert carrier.delivered_power(v, v / 3000) == pytest.approx(0.8 ** 2 / 6000)


def test_antenna_impedance_includes_inductor_loss():
    za = carrier.antenna_impedance(30, 60e-9)
    assert za.imag == pytest.approx(W * 60e-9)
    assert za.real == pytest.approx(30 + W * 60e-9 / 30)


def test_port_figures_efficiency(tmp_path):
    t = sampled()
    v = 0.8 * np.cos(W * t)
    i = v / 3000
    write_table(tmp_path / "port.txt", {"time": t, "v(rfp)": v / 2, "v(rfn)": -v / 2, "i(vprobe_p)": i,
                                        "v(vrec)": np.full_like(t, 1.6), "i(vhold)": np.full_like(t, 10e-6)})
    figures = port_figures(str(tmp_path / "port.txt"), za=complex(3000, 0))
    assert figures["rp_kohm"] == pytest.approx(3.0, rel=1e-3)
    assert figures["efficiency_pct"] == pytest.approx(100 * 16e-6 / (0.64 / 6000), rel=1e-3)
    assert figures["gamma_mag"] < 1e-3


# READER

def rx_wave(pulses, delay, inverted=False, extra=()):
    t = np.arange(0, 90e-6, 10e-9)
    rx = np.ones_like(t)
    for start, stop in pulses:
        rx[(t >= start + delay) & (t < stop + delay)] = 0
    for start, stop in extra:
        rx[(t >= start) & (t < stop)] = 0
    if inverted:
        rx = 1 - rx
    return t, 1.4 * rx


def test_clean_rx_decodes_every_pulse():
    t, rx = rx_wave(frame.pulses(), 0.4e-6)
    assert reader.pulse_errors(t, rx, 0.7, frame.pulses(), 0.3e-6, 1.2e-6) == (0, 0)


def test_inverted_rx_is_caught():
    t, rx = rx_wave(frame.pulses(), 0.4e-6, inverted=True)
    missed, added = reader.pulse_errors(t, rx, 0.7, frame.pulses(), 0.3e-6, 1.2e-6)
    assert missed == len(frame.pulses()) and added > 0


def test_missing_and_extra_pulses_in_either_order():
    pulses = frame.pulses()
    for dropped in (0, len(pulses) - 1):
        kept = [p for index, p in enumerate(pulses) if index != dropped]
        t, rx = rx_wave(kept, 0.4e-6)
        assert reader.pulse_errors(t, rx, 0.7, pulses, 0.3e-6, 1.2e-6) == (1, 0)
    for extra in ((1e-6, 2e-6), (86e-6, 87e-6)):
        t, rx = rx_wave(pulses, 0.4e-6, extra=[extra])
        assert reader.pulse_errors(t, rx, 0.7, pulses, 0.3e-6, 1.2e-6) == (0, 2)


def test_late_rx_counts_as_missed():
    t, rx = rx_wave(frame.pulses(), 2.0e-6)
    missed, added = reader.pulse_errors(t, rx, 0.7, frame.pulses(), 0.3e-6, 1.2e-6)
    assert missed == len(frame.pulses())


def test_crossings_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    falling, rising = reader.crossings(t, np.array([1.0, 0.0, 0.0, 1.0]), 0.5)
    assert list(falling) == [0.5] and list(rising) == [2.5]
    falling, rising = reader.crossings(t, np.array([0.0, 1.0, 1.0, 0.0]), 0.5)
    assert list(rising) == [0.5] and list(falling) == [2.5]


def test_backscatter_states_both_orders():
    reference = 0.3 + 0.1j
    far = reference + 0.25
    assert list(reader.backscatter_states([reference, far], reference, 0.1)) == [0, 1]
    assert list(reader.backscatter_states([far, reference], reference, 0.1)) == [1, 0]


def test_frame_is_consistent():
    pulses = frame.pulses()
    assert len(pulses) == frame.SYMBOLS + 1
    assert pulses[0] == pytest.approx((frame.LEAD_IN, frame.LEAD_IN + 12.5e-6))
    start, cycles = frame.reference_window()
    assert 0 < frame.settled_time() < frame.LEAD_IN
    assert 0 < start and start + cycles / F < frame.LEAD_IN - frame.EDGE / 2
    assert all(stop - start == pytest.approx(3.1e-6) for start, stop in pulses[1:])
    assert all(later[0] > earlier[1] for earlier, later in zip(pulses, pulses[1:]))
    first, last = frame.drift_window()
    assert last - first == pytest.approx(frame.TARI)
    assert last < frame.TX_START
    assert frame.TX_START > pulses[-1][1] + frame.EDGE
    windows = frame.backscatter_windows()
    assert [bit for _, _, bit in windows] == list(frame.FM0_LEVELS)
    assert windows[-1][0] + windows[-1][1] / F < frame.STOP


# STORE

def store_wave(droops, rise=0.0):
    """vrec at 1.85 V, falling linearly by each droop through its pulse, back up 0.5 us after it."""
    time = np.linspace(0, frame.STOP, 20001)
    vrec = np.full_like(time, 1.85) + rise * time / frame.STOP
    for (start, stop), droop in zip(frame.data_pulses(), droops):
        falling = (time >= start) & (time <= stop)
        vrec[falling] -= droop * (time[falling] - start) / (stop - start)
        recovering = (time > stop) & (time < stop + 0.5e-6)
        vrec[recovering] -= droop * (1 - (time[recovering] - stop) / 0.5e-6)
    return time, vrec


def test_store_figures_known_droop():
    droops = [0.040 + 0.005 * index for index in range(frame.SYMBOLS)]
    droops[0] = 0.070
    time, vrec = store_wave(droops)
    top, droop, drift = frontend.store_figures(time, vrec, frame.data_pulses(), frame.drift_window())
    assert top == pytest.approx(1.85, abs=1e-6)
    assert droop == pytest.approx(0.070, abs=1e-4)
    # the drift compares the troughs of the last two pulses
    assert drift == pytest.approx(droops[-2] - droops[-1], abs=1e-4)


def test_store_figures_worst_pulse_in_either_order():
    low = [0.02] * (frame.SYMBOLS - 1)
    for droops in ([0.09] + low, low + [0.09]):
        time, vrec = store_wave(droops)
        assert frontend.store_figures(time, vrec, frame.data_pulses(),
                                      frame.drift_window())[1] == pytest.approx(0.09, abs=1e-4)


def test_store_drift_sign():
    for rise in (0.010, -0.010):
        time, vrec = store_wave([0.0] * frame.SYMBOLS, rise)
        first, last = frame.drift_window()
        drift = frontend.store_figures(time, vrec, frame.data_pulses(), (first, last))[2]
        assert drift == pytest.approx(rise * (last - first) / frame.STOP, abs=1e-5)


def test_delimiter_margin_sign_and_size():
    time = np.linspace(0, 20e-6, 2001)
    venv = np.where(time < frame.LEAD_IN, 0.28, 0.02)
    vdref = np.full_like(time, 0.06)
    end = frame.delimiter_end()
    assert frontend.delimiter_margin(time, venv, vdref, end) == pytest.approx(0.04)
    assert frontend.delimiter_margin(time, vdref, venv, end) == pytest.approx(-0.04)
    with pytest.raises(ValueError):
        frontend.delimiter_margin(time[time < 10e-6], venv[time < 10e-6], vdref[time < 10e-6], end)


def test_store_figures_reject_a_short_run():
    time, vrec = store_wave([0.05] * frame.SYMBOLS)
    short = time < frame.data_pulses()[-1][0]
    with pytest.raises(ValueError):
        frontend.store_figures(time[short], vrec[short], frame.data_pulses(), frame.drift_window())



# LOGIC IN THE FRONTEND BENCH

LATENCY = 6 * frame.clock_period()


def write_events(path, symbols=None, tx_edges=None, extra=()):
    """An eprint table of the logic's outputs: each symbol flagged for one clock, tx at its edges."""
    if symbols is None:
        symbols = [(at + 0.4e-6 + LATENCY, code) for at, code in frame.expected_symbols()]
    if tx_edges is None:
        tx_edges = frontend.expected_tx_edges()
    changes = [(0.0, "symbol_valid", 0), (0.0, "symbol1", 0), (0.0, "symbol0", 0), (0.0, "tx_bit", 0)]
    for at, code in symbols:
        changes += [(at, "symbol_valid", 1), (at, "symbol1", code >> 1), (at, "symbol0", code & 1)]
        changes += [(at + frame.clock_period(), name, 0) for name in ("symbol_valid", "symbol1", "symbol0")]
    changes += [(at + 3e-9, "tx_bit", level) for at, level in tx_edges]
    changes += list(extra)
    names = ["tx_bit", "symbol_valid", "symbol1", "symbol0"]
    state = dict.fromkeys(names, 0)
    lines = ["", "**** Results Data ****", "", "Time or Step"] + names + ["", ""]
    for time in sorted({time for time, _, _ in changes}):
        for at, name, value in changes:
            if at == time:
                state[name] = value
        lines.append(f"{time:.9e}" + "".join(f"    {state[name]}s" for name in names))
    lines += ["", "", "", "**** Messages ****", ""]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def logic_result(tmp_path, **options):
    write_events(tmp_path / "logic.txt", **options)
    symbols, errors, tx_wrong = frontend.logic_errors(str(tmp_path))
    return len(symbols), errors, tx_wrong


def test_logic_known_answer(tmp_path):
    assert logic_result(tmp_path) == (frame.SYMBOLS + 1, (0, 0, 0), 0)
    names, rows = frontend.read_events(str(tmp_path / "logic.txt"))
    codes = [code for _, code in frontend.recovered_symbols(names, rows)]
    assert codes == [1] + [2] * frame.SYMBOLS


def test_logic_reads_ngspice_table(tmp_path):
    path = tmp_path / "logic.txt"
    path.write_text("\n**** Results Data ****\n\nTime or Step\ntx_bit\nsymbol_valid\nsymbol1\nsymbol0\n\n\n"
                    "0.000000000e+00    0s    0s    0s    0s\n"
                    "1.681027500e-05    0s    1s    0s    1s\n"
                    "1.720090000e-05    0s    0s    0s    0s\n"
                    "2.306027500e-05    0s    1s    1s    0s\n"
                    "\n\n\n**** Messages ****\n\n**** Statistics ****\n")
    names, rows = frontend.read_events(str(path))
    assert frontend.recovered_symbols(names, rows) == [(1.681027500e-05, 1), (2.306027500e-05, 2)]


def test_logic_wrong_symbol_is_caught(tmp_path):
    symbols = [(at + 0.4e-6 + LATENCY, code) for at, code in frame.expected_symbols()]
    for index in (0, len(symbols) - 1):
        changed = list(symbols)
        changed[index] = (changed[index][0], 3)
        assert logic_result(tmp_path, symbols=changed)[1] == (0, 0, 1)


def test_logic_lost_and_added_symbols_in_either_order(tmp_path):
    symbols = [(at + 0.4e-6 + LATENCY, code) for at, code in frame.expected_symbols()]
    for dropped in (0, len(symbols) - 1):
        kept = [symbol for index, symbol in enumerate(symbols) if index != dropped]
        assert logic_result(tmp_path, symbols=kept)[1] == (1, 0, 0)
    for extra in ((1.0e-6, 2), (symbols[-1][0] + 2 * frame.clock_period(), 2)):
        assert logic_result(tmp_path, symbols=sorted(symbols + [extra]))[1] == (0, 1, 0)


def test_logic_late_symbol_is_lost_and_added(tmp_path):
    symbols = [(at + 0.4e-6 + LATENCY, code) for at, code in frame.expected_symbols()]
    symbols[1] = (symbols[1][0] + frontend.SYMBOL_LATE, symbols[1][1])
    assert logic_result(tmp_path, symbols=symbols)[1] == (1, 1, 0)


def test_logic_unknown_symbol_is_wrong(tmp_path):
    symbols = [(at + 0.4e-6 + LATENCY, code) for at, code in frame.expected_symbols()]
    at = symbols[0][0]
    path = write_events(tmp_path / "logic.txt", symbols=symbols)
    text = open(path).read().replace(f"{at:.9e}    0s    1s    0s    1s", f"{at:.9e}    0s    1s    Us    1s")
    (tmp_path / "logic.txt").write_text(text)
    assert frontend.logic_errors(str(tmp_path))[1] == (0, 0, 1)


def test_logic_tx_one_clock_late_or_missing(tmp_path):
    edges = frontend.expected_tx_edges()
    late = [(at + frame.clock_period(), level) for at, level in edges]
    assert logic_result(tmp_path, tx_edges=late)[2] == 2 * len(edges)
    assert logic_result(tmp_path, tx_edges=edges[:-1])[2] == 1


def test_logic_outputs_that_never_move_fail(tmp_path):
    with pytest.raises(WaveformError, match="never moved"):
        logic_result(tmp_path, symbols=[], tx_edges=[])


def test_logic_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        frontend.logic_errors(str(tmp_path))
    path = write_events(tmp_path / "logic.txt")
    good = open(path).read()
    for bad in (good.replace("Time or Step", "Time"), good.replace("    1s", "    7s", 1),
                good.replace("    1s", "", 1), "", good.split("\n\n\n")[0]):
        (tmp_path / "logic.txt").write_text(bad)
        with pytest.raises(WaveformError):
            frontend.logic_errors(str(tmp_path))


def test_frontend_post_script_fails_without_logic_table(tmp_path):
    result = subprocess.run(["python3", "-m", "measure.frontend", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such event file" in result.stderr


def test_frame_follows_the_logic_clock():
    period = frame.clock_period()
    assert frame.half_symbol() == pytest.approx(2 * period)
    edges = (frame.TX_START - frame.clock_delay()) / period
    assert edges == pytest.approx(round(edges), abs=1e-9) and 0 <= frame.clock_delay() < period
    assert 0 < frame.CLOCK_LEAD < period / 10
    clock = frame.logic_clock_delay()
    assert frame.clock_delay() - clock == pytest.approx(frame.CLOCK_LEAD)
    rise, fall = frame.reply_start_pulse()
    sampled = [k for k in range(200) if rise < clock + k * period < fall + frame.CLOCK_EDGE]
    assert len(sampled) == 1
    assert clock + (sampled[0] + 1) * period == pytest.approx(frame.TX_START - frame.CLOCK_LEAD)
    assert frontend.expected_tx_edges()[0] == pytest.approx((frame.TX_START - frame.CLOCK_LEAD, 1))
    phase = (frame.reset_release() - clock) / period % 1
    assert phase == pytest.approx(0.5)
    assert frame.RESET_RELEASE <= frame.reset_release() < frame.LEAD_IN
    assert [code for _, code in frame.expected_symbols()] == [1] + [2] * frame.SYMBOLS
    assert frame.expected_symbols()[-1][0] + frontend.SYMBOL_LATE < frame.STOP


def test_long_frame_follows_its_deck(tmp_path):
    short = frame.SYMBOLS
    try:
        (tmp_path / "run.sp").write_text("frontend\n.param frame_symbols = 16\n")
        frontend.use_run_frame(str(tmp_path))
        assert len(frame.data_pulses()) == 16
        assert frame.TX_START == pytest.approx(frame.DATA_START + 16 * frame.TARI + frame.REPLY_GAP)
        assert [code for _, code in frame.expected_symbols()] == [1] + [2] * 16
        assert frame.STOP > frame.TX_START + 4 * frame.half_symbol()
        assert ".param frame_symbols = 16" in frame.include_text()
    finally:
        frame.configure(short)
    assert len(frame.data_pulses()) == short


def test_run_deck_without_symbol_count_fails(tmp_path):
    (tmp_path / "run.sp").write_text("frontend\n.param frame_stop = 31u\n")
    with pytest.raises(ValueError):
        frontend.use_run_frame(str(tmp_path))


# BAD INPUTS

def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_table(str(tmp_path / "absent.txt"))


def test_empty_file(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(WaveformError, match="empty"):
        read_table(str(tmp_path / "empty.txt"))


def test_garbled_file(tmp_path):
    (tmp_path / "bad.txt").write_text("time v(rfp)\n0 1\n1e-9 nan?\n")
    with pytest.raises(WaveformError):
        read_table(str(tmp_path / "bad.txt"))


def test_short_row(tmp_path):
    (tmp_path / "short.txt").write_text("time v(rfp) v(rfn)\n0 1 2\n1e-9 1\n")
    with pytest.raises(WaveformError, match="columns"):
        read_table(str(tmp_path / "short.txt"))


def test_equal_times_keep_the_last_sample(tmp_path):
    (tmp_path / "equal.txt").write_text("time v(rfp)\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n")
    table = read_table(str(tmp_path / "equal.txt"))
    assert list(table["time"]) == [0, 1e-9, 2e-9]
    assert list(table["v(rfp)"]) == [1, 3, 4]


def test_time_going_back(tmp_path):
    (tmp_path / "back.txt").write_text("time v(rfp)\n0 1\n2e-9 2\n1e-9 3\n")
    with pytest.raises(WaveformError, match="goes back"):
        read_table(str(tmp_path / "back.txt"))


def test_post_script_fails_on_missing_waveform(tmp_path):
    result = subprocess.run(["python3", "-m", "measure.rect", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such waveform file" in result.stderr


# DEMODULATOR BENCH

def demod_run(tmp_path, rx_shift=0.4e-6, extra=None, split=None, drop=None):
    pulses = [(5e-6, 17.5e-6), (20.65e-6, 23.75e-6), (26.9e-6, 30e-6)]
    t = np.arange(0, 40e-6, 10e-9)
    env = np.ones_like(t)
    rx = np.ones_like(t)
    for index, (start, stop) in enumerate(pulses):
        env[(t >= start) & (t < stop)] = 0.1
        if index != drop:
            rx[(t >= start + rx_shift) & (t < stop + rx_shift)] = 0
    if extra:
        rx[(t >= extra[0]) & (t < extra[1])] = 0
    if split:
        rx[(t >= split[0]) & (t < split[1])] = 1
    write_table(tmp_path / "slow.txt", {"time": t, "v(env)": env, "v(rx)": 1.4 * rx, "v(vreg)": 1.4 + 0 * t})
    return demod.rx_errors(str(tmp_path))


def test_demod_clean_rx(tmp_path):
    assert demod_run(tmp_path) == (3, 0, 0)


def test_demod_delimiter_split_in_two(tmp_path):
    count, missed, added = demod_run(tmp_path, split=(10e-6, 10.5e-6))
    assert count == 3 and missed + added >= 1


def test_demod_extra_pulse_in_cw(tmp_path):
    assert demod_run(tmp_path, extra=(1e-6, 1.5e-6)) == (3, 0, 2)
    assert demod_run(tmp_path, extra=(35e-6, 36e-6)) == (3, 0, 2)


def test_demod_missed_pulse_first_or_last(tmp_path):
    assert demod_run(tmp_path, drop=0) == (3, 1, 0)
    assert demod_run(tmp_path, drop=2) == (3, 1, 0)


def test_demod_late_rx(tmp_path):
    count, missed, added = demod_run(tmp_path, rx_shift=2e-6)
    assert missed == 3


def test_envelope_pulses_levels():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert np.allclose(demod.envelope_pulses(t, np.array([1.0, 0.1, 0.1, 1.0, 1.0])), [(0.5, 2.5)])
    with pytest.raises(ValueError):
        demod.envelope_pulses(t, np.array([0.1, 1.0, 1.0, 0.1, 1.0]))
    with pytest.raises(ValueError):
        demod.envelope_pulses(t, np.array([1.0, 1.0, 0.1, 0.1, 0.1]))


def test_demod_fails_on_missing_waveform(tmp_path):
    result = subprocess.run(["python3", "-m", "measure.demod", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such waveform file" in result.stderr
