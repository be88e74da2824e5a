import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from measure import model
from measure.waves import WaveformError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# RECTIFIER FIT

def levels(volts, voc, isc, shape):
    return [(v, float(model.rectifier_current(v, voc, isc, shape))) for v in volts]


def test_rectifier_fit_recovers_a_known_law():
    high = levels([1.4, 1.87, 2.6, 3.0], 3.7, 48e-6, 3.0)
    low = levels([1.4, 2.2], 2.5, 14e-6, 3.0)
    shape, (voc_high, isc_high), (voc_low, isc_low) = model.fit_rectifier(high, low)
    assert shape == pytest.approx(3.0, abs=0.05)
    assert voc_high == pytest.approx(3.7, abs=0.01)
    assert isc_high == pytest.approx(48e-6, rel=0.01)
    assert voc_low == pytest.approx(2.5, abs=0.01)
    assert isc_low == pytest.approx(14e-6, rel=0.01)


def test_rectifier_fit_keeps_the_powers_apart():
    high = levels([1.4, 1.87, 2.6, 3.0], 3.7, 48e-6, 3.0)
    low = levels([1.4, 2.2], 2.5, 14e-6, 3.0)
    _, (voc_swapped, _), _ = model.fit_rectifier(low + [(1.0, 14e-6)], high[:2])
    assert voc_swapped < 3.0


def test_rectifier_fit_refuses_a_reversed_current():
    high = levels([1.4, 1.87, 2.6], 3.7, 48e-6, 3.0)
    with pytest.raises(ValueError):
        model.fit_rectifier(high, [(1.4, 12e-6), (2.2, -5e-6)])


def test_rectifier_fit_needs_enough_levels():
    with pytest.raises(ValueError):
        model.fit_rectifier([(1.4, 4e-5), (2.6, 3e-5)], [(1.4, 1e-5), (2.2, 5e-6)])


def test_unsettled_level_fails():
    found = {"level_0": 4e-5, "level_v_0": 1.87, "drift_0": 0.5e-6}
    with pytest.raises(model.BenchError):
        model.rectifier_levels(found)


def test_levels_split_at_the_power_change():
    found = {}
    for index, (volts, amps) in enumerate([(1.87, 44e-6), (2.6, 34e-6), (3.0, 25e-6), (1.4, 48e-6), (1.4, 12e-6), (2.2, 5e-6)]):
        found.update({f"level_{index}": amps, f"level_v_{index}": volts, f"drift_{index}": 1e-9})
    high, low = model.rectifier_levels(found)
    assert high[-1] == (1.4, 48e-6)
    assert low == [(1.4, 12e-6), (2.2, 5e-6)]


# LIMITER FIT

def test_limiter_fit_recovers_a_known_law():
    volts = np.arange(1.5, 2.2001, 0.005)
    amps = model.limiter_current(volts, 0.45e-6, 2e-4, 1.90, 0.012)
    own, spec, knee, slope = model.fit_limiter(volts, amps)
    assert own == pytest.approx(0.45e-6, rel=0.05)
    assert knee == pytest.approx(1.90, abs=0.003)
    assert slope == pytest.approx(0.012, rel=0.05)
    assert model.limiter_volts_at(100e-6, own, spec, knee, slope) == pytest.approx(
        model.limiter_volts_at(100e-6, 0.45e-6, 2e-4, 1.90, 0.012), abs=0.002)


def test_limiter_knee_moves_with_the_law():
    volts = np.arange(1.5, 2.2001, 0.005)
    low = model.fit_limiter(volts, model.limiter_current(volts, 0.45e-6, 2e-4, 1.90, 0.012))
    high = model.fit_limiter(volts, model.limiter_current(volts, 0.45e-6, 2e-4, 1.99, 0.012))
    assert model.limiter_volts_at(100e-6, *high) - model.limiter_volts_at(100e-6, *low) == pytest.approx(0.09, abs=0.003)


def test_limiter_fit_needs_the_shunt():
    volts = np.arange(1.5, 2.2001, 0.005)
    with pytest.raises(ValueError):
        model.fit_limiter(volts, 0.45e-6 * volts)


def test_limiter_sweep_file(tmp_path):
    path = tmp_path / "limiter.txt"
    path.write_text(" v-sweep load\n" + "".join(f" {1.5 + 0.01*k:.4f} {1e-6*k:.4e}\n" for k in range(20)))
    volts, amps = model.read_sweep(str(path))
    assert volts[3] == pytest.approx(1.53)
    assert amps[3] == pytest.approx(3e-6)


def test_limiter_sweep_missing_or_garbled(tmp_path):
    with pytest.raises(WaveformError):
        model.read_sweep(str(tmp_path / "absent.txt"))
    path = tmp_path / "garbled.txt"
    path.write_text(" v-sweep load\n" + " 1.5 1e-6\n" * 12 + " 1.6 nan?\n")
    with pytest.raises(WaveformError):
        model.read_sweep(str(path))


# ENVELOPE

def envelope_figures(track, hold, share=0.75, venv=0.23, drift=0.1):
    """What the port deck prints: vdref from zero toward its share of venv in CW, then held from 0.14 V."""
    values = {f"dref_{name}": share * venv * (1 - math.exp(-t / track))
              for name, t in (("a", 200e-9), ("b", 400e-9), ("c", 600e-9))}
    values.update({
        "venv_cw": venv, "venv_low": 0.4 * venv, "env_fall": 180e-9, "env_rise": 50e-9,
        "dref_hold_a": 0.14, "dref_hold_b": 0.14 * math.exp(-350e-9 / hold),
        "dref_spacing": 200e-9, "dref_hold_span": 350e-9, "peak_drift_mv": drift,
    })
    return values


def test_envelope_parameters_of_a_held_share():
    result = model.envelope_parameters(envelope_figures(0.26e-6, 90e-6))
    assert result["dref_hold_s"] == pytest.approx(90e-6, rel=1e-6)
    assert result["dref_ratio"] == pytest.approx(0.75, rel=1e-6)
    assert result["dref_track_s"] == pytest.approx(0.26e-6, rel=1e-6)
    assert result["env_exponent"] == pytest.approx(math.log(0.4) / math.log(0.1))


def test_envelope_share_is_read_before_vdref_settles():
    slow = model.envelope_parameters(envelope_figures(0.8e-6, 90e-6, share=0.7))
    assert slow["dref_ratio"] == pytest.approx(0.7, rel=1e-6)


def test_envelope_refuses_a_rising_hold():
    found = envelope_figures(0.26e-6, 90e-6)
    found["dref_hold_b"] = 0.15
    with pytest.raises(model.BenchError):
        model.envelope_parameters(found)


def test_envelope_refuses_an_unsettled_hold_node():
    with pytest.raises(model.BenchError):
        model.envelope_parameters(envelope_figures(0.26e-6, 90e-6, drift=5))


def test_envelope_needs_every_figure():
    found = envelope_figures(0.26e-6, 90e-6)
    del found["env_rise"]
    with pytest.raises(model.BenchError):
        model.envelope_parameters(found)


# LOG READING

def test_figures_of_reads_only_whole_lines():
    text = "vout = 1.5\nnoise x = 3\nerror: nothing\nlevel_2 = -4.2E-06\nlevel_2 = 5e-6\nbad = 1.2.3\n"
    assert model.figures_of(text) == {"vout": 1.5, "level_2": 5e-6}


def test_need_names_what_is_missing():
    with pytest.raises(model.BenchError, match="knee_v"):
        model.need({"vout": 1.0}, ["vout", "knee_v"], "deck")


# MODEL PARAMETER FILE

def compile_model(tmp_path, params_text):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")
    params = tmp_path / "test.params"
    if params_text is not None:
        params.write_text(params_text)
    build = tmp_path / "point.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), "-s", "model_point", f'-DMODEL_PARAMS="{params}"',
                    "-Pmodel_point.STOP_US=30", os.path.join(ROOT, "model", "revtag.sv"),
                    os.path.join(ROOT, "bench", "model", "point.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, cwd=tmp_path)


def typical_params():
    with open(os.path.join(ROOT, "model", "revtag_tt.params")) as handle:
        return handle.read()


def test_model_runs_on_the_typical_parameters(tmp_path):
    result = compile_model(tmp_path, typical_params())
    figures = model.figures_of(result.stdout)
    assert result.returncode == 0
    assert 1.0 < figures["model_vrec"] < 1.95


def test_model_stops_without_its_file(tmp_path):
    result = compile_model(tmp_path, None)
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
    assert "model_vrec" not in result.stdout


def test_model_stops_on_a_missing_parameter(tmp_path):
    text = "\n".join(line for line in typical_params().splitlines() if not line.startswith("lim_knee_v"))
    result = compile_model(tmp_path, text)
    assert "lim_knee_v" in result.stdout + result.stderr
    assert "model_vrec" not in result.stdout


def test_model_stops_on_a_garbled_line(tmp_path):
    text = typical_params().replace("store_f ", "store_f x", 1)
    result = compile_model(tmp_path, text)
    assert "model_vrec" not in result.stdout
