import os
import subprocess

import numpy as np
import pytest

from measure import delimiter, demod

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def delimiter_run(tmp_path, low=0.2, rx_fall=0.4e-6, rx_rise=0.5e-6, gaps=(), pulses=((1.5e-6, 14e-6),)):
    t = np.arange(0, 16e-6, 10e-9)
    env = np.ones_like(t)
    rx = np.ones_like(t)
    for start, stop in pulses:
        env[(t >= start) & (t < stop)] = low
        rx[(t >= start + rx_fall) & (t < stop + rx_rise)] = 0
    for start, stop in gaps:
        rx[(t >= start) & (t < stop)] = 1
    write_table(tmp_path / "slow.txt", {"time": t, "v(env)": env, "v(rx)": 1.4 * rx, "v(vreg)": 1.4 + 0 * t})
    return subprocess.run(["python3", "-m", "measure.delimiter", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)


def errors(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("errors = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


# DELIMITER BENCH

def test_clean_delimiter_at_each_depth(tmp_path):
    for low in (0.0, 0.1, 0.2):
        assert errors(delimiter_run(tmp_path, low=low)) == 0


def test_rx_rising_inside_the_delimiter(tmp_path):
    assert errors(delimiter_run(tmp_path, gaps=[(9e-6, 20e-6)])) >= 1
    assert errors(delimiter_run(tmp_path, gaps=[(6e-6, 6.5e-6)])) == 2


def test_rx_never_falls(tmp_path):
    assert errors(delimiter_run(tmp_path, gaps=[(0, 16e-6)])) == 1


def test_rx_late_on_either_edge(tmp_path):
    assert errors(delimiter_run(tmp_path, rx_fall=2e-6)) >= 1
    assert errors(delimiter_run(tmp_path, rx_rise=1.5e-6)) >= 1


def test_two_pulses_are_not_a_delimiter(tmp_path):
    result = delimiter_run(tmp_path, pulses=((1.5e-6, 5e-6), (8e-6, 12e-6)))
    assert result.returncode != 0
    assert "not the delimiter alone" in result.stderr


def test_missing_or_garbled_waveform(tmp_path):
    result = subprocess.run(["python3", "-m", "measure.delimiter", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such waveform file" in result.stderr
    (tmp_path / "slow.txt").write_text("time v(env) v(rx) v(vreg)\n0 1 1.4 1.4\n1e-6 1 x 1.4\n")
    result = subprocess.run(["python3", "-m", "measure.delimiter", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a number" in result.stderr


# ENVELOPE LEVEL

def test_pulse_edges_at_the_envelope_midpoint():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    for low in (0.0, 0.2):
        envelope = np.array([1.0, 1.0, low, low, 1.0, 1.0])
        ((start, stop),) = demod.envelope_pulses(t, envelope)
        assert start == pytest.approx(1.5)
        assert stop == pytest.approx(3.5)
    ((start, stop),) = demod.envelope_pulses(t, np.array([1.0, 0.6, 0.2, 0.2, 0.6, 1.0]))
    assert start == pytest.approx(1.0)
    assert stop == pytest.approx(4.0)


def test_flat_envelope_has_no_pulse():
    with pytest.raises(ValueError):
        demod.envelope_pulses(np.array([0.0, 1.0, 2.0]), np.ones(3))
