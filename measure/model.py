"""Model bench: block simulations at the corner, the model's parameter file, and the model against the transistors."""

import math
import os
import re
import subprocess
import sys

import numpy as np

from .antenna import source_impedance
from .gamma import state_gamma
from .waves import WaveformError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")
ERROR_LINE = re.compile(r"^\s*(error|false operating point)", re.IGNORECASE)

# the ngspice settings of every run, one thread each
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

HELD_LEVELS_HIGH = 4                # levels 0 to 3 of the port deck are at the higher power
MODEL_POINT = {"pav_dbm": -8.0, "iload": 10e-6}
SETTLED_AMPS = 0.1e-6


class BenchError(Exception):
    """A simulation failed or left out a figure."""


# SIMULATION

def figures_of(text):
    """{name: value} of the 'name = number' lines of a log; the last value of a name wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no figure {', '.join(missing)}")
    return [found[name] for name in names]


def run_spice(deck, folder, header, netlist, values=None, timeout=3600):
    """Run one deck from bench/ with the corner's header and cells, and its .param lines set to values."""
    with open(os.path.join(ROOT, deck)) as handle:
        lines = handle.read().splitlines()
    for name, value in (values or {}).items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=")
        places = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(places) != 1:
            raise BenchError(f"{deck}: {len(places)} lines '.param {name} = ...', not one")
        lines[places[0]] = f".param {name} = {value:.6g}"
    name = os.path.splitext(os.path.basename(deck))[0]
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{deck}: ngspice did not run: {error}") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {result.returncode}, see {name}.log")
    failures = [line.strip() for line in log.splitlines() if ERROR_LINE.match(line)]
    if failures:
        raise BenchError(f"{deck}: {failures[0]}")
    return figures_of(result.stdout)


# RECTIFIER

def rectifier_current(volts, voc, isc, shape):
    volts = np.asarray(volts, dtype=float)
    return np.where(volts < voc, isc * (1 - np.clip(volts / voc, 0, None) ** shape), 0.0)


def fit_power(points, shape):
    """Least relative error (voc, isc, error) of one power's held levels for a given shape."""
    volts = np.array([point[0] for point in points])
    amps = np.array([point[1] for point in points])
    candidates = np.arange(volts.max() + 0.005, 3 * volts.max() + 1.0, 0.005)
    terms = 1 - (volts[None, :] / candidates[:, None]) ** shape
    currents = (terms @ amps) / np.sum(terms * terms, axis=1)
    errors = np.sum(((currents[:, None] * terms - amps) / amps) ** 2, axis=1)
    best = int(np.argmin(errors))
    return candidates[best], currents[best], errors[best]


def fit_rectifier(high, low):
    """Fit i = isc (1 - (v/voc)^shape) to held levels at two powers, with one shape for both.

    high and low are lists of (volts, amps). Returns shape, (voc, isc) at high and at low.
    """
    if len(high) < 3 or len(low) < 2:
        raise ValueError("the rectifier fit needs three levels at the higher power and two at the lower")
    for volts, amps in high + low:
        if amps <= 0:
            raise ValueError(f"held level {volts} V carries {amps} A, not a rectified current")
    best = None
    for shape in np.arange(1.0, 8.0001, 0.02):
        high_fit = fit_power(high, shape)
        low_fit = fit_power(low, shape)
        error = high_fit[2] + low_fit[2]
        if best is None or error < best[0]:
            best = (error, shape, high_fit[:2], low_fit[:2])
    return best[1], best[2], best[3]


def rectifier_levels(found):
    levels = []
    index = 0
    while f"level_{index}" in found:
        amps, volts, drift = need(found, [f"level_{index}", f"level_v_{index}", f"drift_{index}"], "port deck")
        if drift > SETTLED_AMPS:
            raise BenchError(f"port deck: held level {volts:.3g} V drifted by {drift*1e6:.3g} uA, not settled")
        levels.append((volts, amps))
        index += 1
    if index <= HELD_LEVELS_HIGH:
        raise BenchError(f"port deck: {index} held levels, fewer than expected")
    return levels[:HELD_LEVELS_HIGH], levels[HELD_LEVELS_HIGH:]


# ENVELOPE DETECTOR

def envelope_parameters(found):
    """venv's CW level and power law, and vdref's time constants and share of venv."""
    venv_cw, venv_low, fall, rise = need(found, ["venv_cw", "venv_low", "env_fall", "env_rise"], "port deck")
    a, b, c, hold_a, hold_b = need(found, ["dref_a", "dref_b", "dref_c", "dref_hold_a", "dref_hold_b"], "port deck")
    spacing, span, drift = need(found, ["dref_spacing", "dref_hold_span", "peak_drift_mv"], "port deck")
    if not 0 < venv_low < venv_cw:
        raise BenchError(f"port deck: venv {venv_low} V under the pulse against {venv_cw} V in CW")
    if drift > 2:
        raise BenchError(f"port deck: envdet's hold node moved {drift} mV in CW, so its CW level was not found")
    if not 0 < hold_b < hold_a:
        raise BenchError("port deck: vdref does not decay while the carrier is down")
    if not 0 <= a < b < c < venv_cw:
        raise BenchError("port deck: vdref does not rise toward venv in CW")
    # vdref is a share of a hold node that a diode keeps at its CW level, so from empty it
    # approaches its level along one exponential: three equally spaced samples give the time
    # constant and the level. With the carrier down the hold node decays through the divider.
    ratio = (c - b) / (b - a)
    if not 0 < ratio < 1:
        raise BenchError(f"port deck: vdref's approach ({a}, {b}, {c} V) is not one exponential")
    track = -spacing / math.log(ratio)
    level = b + (c - b) / (1 - ratio)
    hold = span / math.log(hold_a / hold_b)
    if not 0 < track < hold:
        raise BenchError(f"port deck: vdref's approach time constant {track} s and hold {hold} s do not fit")
    return {
        "env_cw_v": venv_cw,
        "env_exponent": math.log(venv_low / venv_cw) / math.log(0.1),
        "env_fall_s": fall,
        "env_rise_s": rise,
        "dref_ratio": level / venv_cw,
        "dref_track_s": track,
        "dref_hold_s": hold,
    }


# LIMITER

def limiter_current(volts, own, spec, knee, slope):
    volts = np.asarray(volts, dtype=float)
    return own * volts + spec * np.log1p(np.exp((volts - knee) / (2 * slope))) ** 2


def fit_limiter(volts, amps):
    """Own conductance below the knee, then the shunt's EKV law fitted in log current from 1 uA to 2 mA."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    below = volts <= volts.min() + 0.1
    if below.sum() < 3 or amps.max() < 300e-6:
        raise ValueError("the limiter sweep does not reach from below the knee to 300 uA")
    own = np.mean(amps[below] / volts[below])
    shunt = amps - own * volts
    used = (shunt > 1e-6) & (shunt < 2e-3)
    if used.sum() < 5:
        raise ValueError("fewer than five points of the limiter's shunt between 1 uA and 2 mA")
    v, i = volts[used], shunt[used]
    best = None
    for slope in np.arange(0.002, 0.060, 0.0002):
        for knee in np.arange(v.min() - 0.1, v.max(), 0.001):
            law = np.log1p(np.exp((v - knee) / (2 * slope))) ** 2
            spec = math.exp(np.mean(np.log(i) - np.log(law)))
            error = np.sum((np.log(i) - np.log(spec * law)) ** 2)
            if best is None or error < best[0]:
                best = (error, spec, knee, slope)
    return own, best[1], best[2], best[3]


def limiter_volts_at(amps, own, spec, knee, slope):
    """vrec at which the limiter sinks a given current, by bisection."""
    low, high = 0.0, 5.0
    for _ in range(60):
        middle = (low + high) / 2
        if limiter_current(middle, own, spec, knee, slope) < amps:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def read_sweep(path):
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such sweep file")
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != 2:
            raise WaveformError(f"{path}: header '{' '.join(header)}' is not two columns")
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if not words:
                continue
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number in '{line.strip()}'") from None
            if len(words) != 2:
                raise WaveformError(f"{path}:{number}: {len(words)} columns")
    if len(rows) < 10:
        raise WaveformError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


# MODEL RUN

def write_params(path, params, command):
    with open(path, "w") as handle:
        handle.write(f"# Generated by {command}; do not edit.\n")
        for name, value in params.items():
            handle.write(f"{name} {value:.9g}\n")


def run_model(folder, params_path, stop_us=300):
    """The model at the comparison point, from an empty store; returns its printed figures."""
    build = os.path.join(folder, "model_point.vvp")
    compile_command = ["iverilog", "-g2012", "-o", build, "-s", "model_point",
                       f"-DMODEL_PARAMS=\"{params_path}\"",
                       f"-Pmodel_point.PAV_DBM={MODEL_POINT['pav_dbm']}",
                       f"-Pmodel_point.ILOAD={MODEL_POINT['iload']}",
                       f"-Pmodel_point.STOP_US={stop_us}",
                       os.path.join(ROOT, "model", "revtag.sv"), os.path.join(ROOT, "bench", "model", "point.sv")]
    for command in (compile_command, ["vvp", "-n", build]):
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{command[0]} did not run: {error}") from None
        with open(os.path.join(folder, "model_point.log"), "a") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise BenchError(f"{command[0]} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return figures_of(result.stdout)


# BENCH

def extract(folder, header, netlist):
    params = {}
    shown = {}

    port = run_spice("bench/model/port.sp", folder, header, netlist)
    high_dbm, low_dbm = need(port, ["power_high_dbm", "power_low_dbm"], "port deck")
    high, low = rectifier_levels(port)
    shape, (voc_high, isc_high), (voc_low, isc_low) = fit_rectifier(high, low)
    params.update({
        "rect_high_dbm": high_dbm, "rect_low_dbm": low_dbm,
        "rect_voc_high_v": voc_high, "rect_voc_low_v": voc_low,
        "rect_isc_high_a": isc_high, "rect_isc_low_a": isc_low,
        "rect_shape": shape,
    })
    shown.update({
        "voc_v": voc_high, "voc_low_v": voc_low,
        "rout_kohm": voc_high / (shape * isc_high) / 1e3, "rout_low_kohm": voc_low / (shape * isc_low) / 1e3,
        "isc_ua": isc_high * 1e6, "rect_shape": shape,
        "rect_fit_error_pct": 100 * max(abs(rectifier_current(v, voc, isc, shape) / a - 1)
                                        for points, voc, isc in ((high, voc_high, isc_high), (low, voc_low, isc_low))
                                        for v, a in points),
    })
    envelope = envelope_parameters(port)
    params.update(envelope)
    shown.update({
        "venv_cw_mv": envelope["env_cw_v"] * 1e3, "dref_ratio": envelope["dref_ratio"],
        "dref_track_us": envelope["dref_track_s"] * 1e6, "dref_hold_us": envelope["dref_hold_s"] * 1e6,
        "env_fall_ns": envelope["env_fall_s"] * 1e9,
    })
    za = source_impedance()
    gamma_low = state_gamma(os.path.join(folder, "port_low.txt"), za)
    gamma_high = state_gamma(os.path.join(folder, "port_high.txt"), za)
    params.update({"gamma_low_re": gamma_low.real, "gamma_low_im": gamma_low.imag,
                   "gamma_high_re": gamma_high.real, "gamma_high_im": gamma_high.imag})
    shown.update({"gamma_low_mag": abs(gamma_low), "gamma_high_mag": abs(gamma_high),
                  "dgamma": abs(gamma_low - gamma_high)})

    run_spice("bench/model/limiter.sp", folder, header, netlist)
    volts, amps = read_sweep(os.path.join(folder, "limiter.txt"))
    own, spec, knee, slope = fit_limiter(volts, amps)
    params.update({"lim_own_s": own, "lim_spec_a": spec, "lim_knee_v": knee, "lim_slope_v": slope})
    shown.update({"knee_v": limiter_volts_at(100e-6, own, spec, knee, slope),
                  "knee_300u_v": limiter_volts_at(300e-6, own, spec, knee, slope),
                  "lim_slope_mv": slope * 1e3})

    supply = run_spice("bench/model/supply.sp", folder, header, netlist)
    load, store, vstore = need(supply, ["load_a", "store_f", "vstore_v"], "supply deck")
    quiescent = (load - float(limiter_current(vstore, own, spec, knee, slope))) / vstore
    if quiescent <= 0 or store <= 0:
        raise BenchError(f"supply deck: quiescent conductance {quiescent} S or store {store} F is not positive")
    params.update({"store_f": store, "quiescent_s": quiescent})
    shown.update({"store_pf": store * 1e12, "vrec_load_ua": load * 1e6})

    ldo = run_spice("bench/model/ldo.sp", folder, header, netlist)
    vreg_5, vreg_20, low_5, low_20, unity = need(ldo, ["vreg_0", "vreg_1", "vreg_2", "vreg_3", "ldo_unity_hz"], "ldo deck")
    low_supply, = need(ldo, ["supply_v_2"], "ldo deck")
    rload = (vreg_5 - vreg_20) / 15e-6
    rdrop = (low_5 - low_20) / 15e-6
    params.update({
        "ldo_vset_v": vreg_5 + rload * 5e-6, "ldo_rload_ohm": rload,
        "ldo_drop_v": low_supply - low_5 - rdrop * 5e-6, "ldo_rdrop_ohm": rdrop,
        "ldo_tau_s": 1 / (2 * math.pi * unity),
    })
    shown.update({"vreg_set_v": params["ldo_vset_v"], "dropout_5u_mv": (low_supply - low_5) * 1e3,
                  "ldo_unity_khz": unity / 1e3})

    hyst = run_spice("bench/hyst.sp", folder, header, netlist)
    hyst_mv, offset_mv, delay_us = need(hyst, ["hyst_mv", "offset_mv", "delay_us"], "hyst deck")
    params.update({"comp_offset_v": offset_mv * 1e-3, "comp_hyst_v": hyst_mv * 1e-3, "comp_delay_s": delay_us * 1e-6})
    shown.update({"hyst_mv": hyst_mv, "offset_mv": offset_mv, "comp_delay_us": delay_us})
    return params, shown


def bench(folder, header, netlist):
    params, shown = extract(folder, header, netlist)
    params_path = os.path.join(folder, "revtag.params")
    write_params(params_path, params, "the model bench (python3 -m measure.model)")
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")

    model = run_model(folder, params_path)
    model_vrec, model_vreg, creep = need(model, ["model_vrec", "model_vreg", "model_creep_mv"], "model run")
    if abs(creep) > 0.1:
        raise BenchError(f"model run: vrec still moving by {creep} mV at the end")

    # The store starts where the model settles, and the deck shows that it stays there.
    reference = run_spice("bench/model/ref.sp", folder, header, netlist, {"vstore": model_vrec})
    ref_vrec, ref_vreg = need(reference, ["ref_vrec", "ref_vreg"], "reference deck")
    print(f"model_vrec = {model_vrec:.6g}")
    print(f"model_vreg = {model_vreg:.6g}")
    print(f"model_wake_us = {need(model, ['model_wake_us'], 'model run')[0]:.6g}")
    print(f"ref_vrec = {ref_vrec:.6g}")
    print(f"ref_vreg = {ref_vreg:.6g}")
    print(f"vrec_error_mv = {abs(model_vrec - ref_vrec) * 1e3:.6g}")


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        sys.exit(1)
    try:
        bench(folder, header, netlist)
    except (BenchError, WaveformError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
