"""Mesh model measurements and fit"""

import math
import re
from pathlib import Path

import numpy as np

from .mesh import crossings
from .wave import WaveError

MODES = ("m3", "m5")
ZERO_CELSIUS = 273.15


class FitError(ValueError):
    """Data that the model can't be fitted to."""


def average(time, values, first, last):
    """Mean of values over [first, last], by the trapezoid rule."""
    if last <= first:
        raise WaveError("the span to average over is empty")
    inside = (time > first) & (time < last)
    t = np.concatenate(([first], time[inside], [last]))
    v = np.interp(t, time, values)
    return float(np.trapezoid(v, t)) / (last - first)


def duty(time, volts, level, start, stop):
    """Mean fraction of a period that volts stays above level, over the whole periods in [start, stop]."""
    rises = crossings(time, volts, level, "rise", start, stop)
    falls = crossings(time, volts, level, "fall", start, stop)
    if len(rises) < 2 or len(falls) < 1:
        raise WaveError(f"{len(rises)} rising and {len(falls)} falling crossings: too few for a duty")
    highs = [falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)]
    return float(np.mean(highs)) / float(np.mean(np.diff(rises)))


def delays(changes, edges):
    """Mean time from the last edge before each change to the change.

    Changes that come before the first edge are left out."""
    found = [change - edges[edges <= change][-1] for change in changes if np.any(edges <= change)]
    if len(found) < 2:
        raise WaveError(f"only {len(found)} changes follow an edge")
    return float(np.mean(found))


def circular_mean(lags):
    """Mean of angles in degrees, in 0 to 360 deg."""
    angles = np.exp(1j * np.radians(np.asarray(lags, dtype=float)))
    return math.degrees(math.atan2(np.mean(angles).imag, np.mean(angles).real)) % 360.0


def header_resistance(currents, vddm):
    """On-resistance of the header from VDDM at two load currents of a DC run."""
    if len(currents) != 2 or len(vddm) != 2:
        raise FitError("the header resistance needs exactly two load points")
    resistance = (vddm[0] - vddm[1]) / (currents[1] - currents[0])
    if not math.isfinite(resistance) or resistance <= 0:
        raise FitError(f"the header gives {resistance:.4g} ohm: VDDM does not fall as the load grows")
    return resistance


def header_law(supplies, resistances):
    """(siemens a volt, turn-on volts) of a header in triode, 1 / R = G (VDD - V_on), from two supplies."""
    (v0, v1), (r0, r1) = supplies, resistances
    if v0 == v1 or min(r0, r1) <= 0:
        raise FitError("the header law needs two supplies and positive resistances")
    gain = (1 / r1 - 1 / r0) / (v1 - v0)
    if gain <= 0:
        raise FitError("the header conducts less at the higher supply")
    return gain, v0 - 1 / (r0 * gain)


def threshold(vgs, ids, vds):
    """Threshold and peak transconductance of a device swept in its linear region.

    The threshold is taken by linear extrapolation from the point of peak
    transconductance, less half the drain voltage. Magnitudes are used, so a PMOS
    swept to negative voltages gives a positive threshold."""
    vgs, ids = np.abs(np.asarray(vgs, dtype=float)), np.abs(np.asarray(ids, dtype=float))
    if len(vgs) < 5 or len(vgs) != len(ids) or not np.all(np.isfinite(ids)):
        raise FitError("the device sweep holds too few or unusable points")
    order = np.argsort(vgs)
    vgs, ids = vgs[order], ids[order]
    slope = np.gradient(ids, vgs)
    peak = int(np.argmax(slope))
    if peak == 0 or peak == len(vgs) - 1 or slope[peak] <= 0:
        raise FitError("the transconductance peaks at the end of the sweep: the device does not turn on inside it")
    return float(vgs[peak] - ids[peak] / slope[peak] - abs(vds) / 2), float(slope[peak])


def temperature_terms(thresholds, peaks, celsius):
    """(volts a kelvin of the threshold, mobility exponent) from two temperatures.

    thresholds and peaks hold the threshold and the peak transconductance at the two
    temperatures in celsius. The mobility follows (T / T0) to the minus exponent."""
    (t0, t1), (g0, g1) = celsius, peaks
    if t0 == t1 or g0 <= 0 or g1 <= 0:
        raise FitError("the temperature terms need two temperatures and positive transconductance")
    slope = (thresholds[1] - thresholds[0]) / (t1 - t0)
    exponent = -math.log(g1 / g0) / math.log((t1 + ZERO_CELSIUS) / (t0 + ZERO_CELSIUS))
    return slope, exponent


def fit_mesh(points, vt):
    """Fit f = K_mode (VDDM - vt)^alpha / VDDM to points of (mode, VDDM, frequency).

    The law is linear in log K_mode and alpha, so this is one linear least-squares
    solve. Returns alpha, the gain of each mode, and the worst relative residual."""
    modes = sorted({mode for mode, _, _ in points})
    if modes != list(MODES):
        raise FitError(f"the mesh fit needs both modes, got {', '.join(modes) or 'none'}")
    rows, targets = [], []
    for mode, vddm, freq in points:
        if vddm <= vt or freq <= 0:
            raise FitError(f"{mode}: VDDM {vddm:.4g} V at or below the threshold {vt:.4g} V, or no frequency")
        rows.append([mode == "m3", mode == "m5", math.log(vddm - vt)])
        targets.append(math.log(freq * vddm))
    if len(rows) <= 3:
        raise FitError(f"{len(rows)} points for 3 parameters: the fit would have nothing to miss")
    solution, _, rank, _ = np.linalg.lstsq(np.array(rows, dtype=float), np.array(targets), rcond=None)
    if rank < 3:
        raise FitError("the supplies of the points do not differ, so alpha is not defined")
    alpha = float(solution[2])
    if not 0.5 < alpha < 3:
        raise FitError(f"alpha {alpha:.3g} is outside 0.5 to 3")
    gains = {mode: math.exp(solution[n]) for n, mode in enumerate(MODES)}
    residual = max(abs(gains[mode] * (vddm - vt) ** alpha / vddm / freq - 1) for mode, vddm, freq in points)
    return alpha, gains, residual


def fit_switched(points):
    """Switched capacitance C of the mesh from points of (VDDM, frequency, header current), I = C VDDM f."""
    if len(points) < 2:
        raise FitError("the switched capacitance needs at least two points")
    x = np.array([vddm * freq for vddm, freq, _ in points])
    y = np.array([current for _, _, current in points])
    if np.any(x <= 0) or np.any(y <= 0):
        raise FitError("a point has no frequency, supply or header current")
    return float(np.dot(x, y) / np.dot(x, x))


def mesh_frequency(params, mode, vddm, celsius):
    """Mesh frequency of the model at a mesh supply and temperature."""
    vt = params["threshold"] + params["threshold_temp"] * (celsius - params["fit_temp"])
    if vddm <= vt:
        return 0.0
    mobility = ((celsius + ZERO_CELSIUS) / (params["fit_temp"] + ZERO_CELSIUS)) ** -params["mobility_exponent"]
    return params[f"gain_{mode}"] * mobility * (vddm - vt) ** params["alpha"] / vddm


def header_ohms(params, vdd):
    """On-resistance of the header at a supply."""
    if vdd <= params["header_on"]:
        raise FitError(f"the header does not turn on at {vdd:.4g} V")
    return 1 / (params["header_siemens"] * (vdd - params["header_on"]))


def solve_vddm(params, mode, vdd, celsius):
    """VDDM and frequency of the model: VDDM = VDD - R C VDDM f(VDDM), by bisection."""
    low, high = 0.0, vdd
    for _ in range(80):
        middle = (low + high) / 2
        drop = header_ohms(params, vdd) * params["switched_farads"] * middle * mesh_frequency(params, mode, middle, celsius)
        if middle + drop > vdd:
            high = middle
        else:
            low = middle
    return low, mesh_frequency(params, mode, low, celsius)


def error_pct(model, transistor):
    """Magnitude of the model's error against the transistors in percent."""
    if not transistor > 0 or not math.isfinite(model):
        raise FitError(f"no error is defined for model {model} against transistors {transistor}")
    return abs(model - transistor) / transistor * 100


SCALARS = ("gain_m3", "gain_m5", "alpha", "threshold", "threshold_temp", "mobility_exponent", "fit_temp",
           "header_siemens", "header_on", "switched_farads", "duty_m3", "duty_m5", "delay_s_m3", "delay_s_m5",
           "delay_h_m3", "delay_h_m5")


def params_text(params, title):
    """The model's parameter include file."""
    missing = [name for name in SCALARS + ("lags_m3", "lags_m5") if name not in params]
    if missing:
        raise FitError(f"parameters missing: {', '.join(missing)}")
    lines = [f"// {title}", ""]
    for name in SCALARS:
        lines.append(f"localparam real {name.upper()} = {params[name]:.9g};")
    for mode in MODES:
        lags = params[f"lags_{mode}"]
        if len(lags) != 12:
            raise FitError(f"{len(lags)} tap lags for {mode}, 12 wanted")
        lines += ["", f"function automatic real lag_{mode}_deg(input integer tap);", "  case (tap)"]
        lines += [f"    {k}: return {lag:.6f};" for k, lag in enumerate(lags)]
        lines += ["    default: return 0.0;", "  endcase", "endfunction"]
    return "\n".join(lines) + "\n"


LINE = re.compile(r"^model\s+(m3|m5)\s+vdd\s+(\S+)\s+vddm\s+(\S+)\s+freq_hz\s+(\S+)\s+q_ratio\s+(\S+)\s+order\s+(\S+)$")


def read_model_runs(text, supplies):
    """{(mode, supply): (vddm, freq)} from the model testbench's output, one line each wanted."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        mode, vdd, vddm, freq, ratio, order = match.groups()
        try:
            vdd, vddm, freq, ratio = float(vdd), float(vddm), float(freq), float(ratio)
        except ValueError:
            raise FitError(f"not a model line: {line}") from None
        stopped = order == "none" and freq == 0 and ratio == 0
        if not stopped and (order != "ok" or abs(ratio - 4) > 1e-3 or not freq > 0):
            raise FitError(f"the model's taps or prescaler are wrong: {line}")
        key = next((supply for supply in supplies if abs(supply - vdd) < 1e-6), None)
        if key is None:
            raise FitError(f"the model ran at {vdd} V, which was not asked for")
        found[(mode, key)] = (vddm, freq)
    wanted = [(mode, supply) for mode in MODES for supply in supplies]
    missing = [f"{mode} at {supply} V" for mode, supply in wanted if (mode, supply) not in found]
    if missing:
        raise FitError(f"the model printed no line for {', '.join(missing)}")
    return found


def read_model_lags(text):
    """{mode: 12 tap lags in degrees} from the model testbench's output."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 14 and words[0] == "lags" and words[1] in MODES:
            try:
                found[words[1]] = [float(word) for word in words[2:]]
            except ValueError:
                raise FitError(f"not a line of lags: {line}") from None
    missing = [mode for mode in MODES if mode not in found]
    if missing:
        raise FitError(f"the model printed no tap lags for {', '.join(missing)}")
    return found


def lag_error(model, transistor):
    """Worst difference in degrees between two sets of 12 tap lags, each taken across 0 deg."""
    if len(model) != 12 or len(transistor) != 12:
        raise FitError("12 tap lags wanted on each side")
    return max(abs((a - b + 180.0) % 360.0 - 180.0) for a, b in zip(model, transistor))


def read_sweep(path):
    """(names, columns) of a DC sweep written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 6:
        raise WaveError(f"{path}: fewer than 5 rows")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise WaveError(f"{path}: a row is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: rows do not match the {len(names)} names")
    return names, {name: data[:, n] for n, name in enumerate(names)}
