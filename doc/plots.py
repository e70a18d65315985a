#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import simulate
from benches.startup import EN_AT
from meas import model_fit as fit
from meas import track
from meas.wave import WaveError, read_wrdata, signal

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
MODES = ("m3", "m5")
SAMPLES = 12
SUPPLY_RANGE = (1.08, 1.32)
SUPPLY_FACTORS = {"95": 0.95, "100": 1.0, "105": 1.05}
# The bench prints the model's frequency to 5 decimals of a GHz
MODEL_AGREEMENT = 1e-4
# The blocks must add up to the total that the supply bench prints, within its rounding
CURRENT_SUM_MA = 0.001
BLOCKS = {"idd_mesh_ma": "header and mesh", "idd_buffers_ma": "tap buffers",
          "idd_prescaler_ma": "prescaler and\nclock-input copies"}
STARTUP_CORNER = "ss_hot"
STARTUP_RUN = "enable_m5"
LIMITS = ROOT / "signoff" / "frecon.limits.toml"
CONFIG = ROOT / "signoff" / "frecon.toml"
TRACK_FOLDER = Path("spec") / "track" / "tt"
TRACK_TEMPERATURES = (track.COLD, track.ROOM, track.HOT)
# The bench prints its coefficients to 3 decimals
TRACK_AGREEMENT = 0.002
COLOURS = {"tt": "tab:green", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:purple"}
# Every PNG is 600 x 400 pixels
SIZE_INCHES = (6.0, 4.0)
DPI = 100

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PARAMETER = re.compile(r"^\s*localparam\s+real\s+(\w+)\s*=\s*([^;\s]+)\s*;", re.M)
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")


def say(text):
    print(f"plots: {text}", flush=True)


class PlotError(RuntimeError):
    """A run folder, file or figure that a plot needs and that is missing or unreadable."""


def need_file(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text} is not a finite number")
    return value


# Readers

def figures(path, names):
    """The figures that a bench printed as NAME = VALUE lines, for the names asked."""
    path = need_file(path)
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            found[match[1]] = number(match[2], f"{path}: {match[1]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no figure {', '.join(missing)}")
    return found


def values(path):
    """The rows of a sign-off run's values.csv."""
    path = need_file(path)
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise PlotError(f"{path}: the first line is not the header row,where,value")
    found = []
    for number_, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(rows[0]):
            raise PlotError(f"{path}:{number_}: {len(fields)} fields, {len(rows[0])} wanted")
        record = dict(zip(rows[0], fields))
        record["value"] = number(record["value"], f"{path}:{number_}")
        found.append(record)
    return found


def phase_samples(rows, row):
    """The mismatch samples of a phase row, as {corner: [sample 1 .. 12]}."""
    samples = {corner: {} for corner in CORNERS}
    for record in rows:
        if record["row"] != row:
            continue
        match = SAMPLE.match(record["where"])
        if not match or match[1] not in samples:
            raise PlotError(f"{row}: {record['where']!r} is not a corner and a sample")
        seed = int(match[2])
        if seed in samples[match[1]]:
            raise PlotError(f"{row}: {record['where']} appears twice")
        samples[match[1]][seed] = record["value"]
    wanted = set(range(1, SAMPLES + 1))
    for corner, found in samples.items():
        if set(found) != wanted:
            raise PlotError(f"{row}: {len(found)} samples at {corner}, samples 1 to {SAMPLES} wanted")
    return {corner: [found[seed] for seed in sorted(found)] for corner, found in samples.items()}


def worst_sample(samples):
    """The largest error among the samples, as (corner, sample, value)."""
    return max(((corner, seed + 1, value) for corner, found in samples.items() for seed, value in enumerate(found)),
               key=lambda item: item[2])


def corner_conditions(path):
    """Temperature and supply of a run from its header.spice or deck."""
    text = need_file(path).read_text()
    temperature = {number(word, f"{path}: .temp") for word in re.findall(r"(?im)^\.temp\s+(\S+)", text)}
    supply = {number(word, f"{path}: vdd") for word in re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", text)}
    if len(temperature) != 1 or len(supply) != 1:
        raise PlotError(f"{path}: {len(temperature)} temperatures and {len(supply)} supplies, one of each wanted")
    return temperature.pop(), supply.pop()


def model_params(path):
    """The scalar parameters of a frecon_params.svh, named as meas.model_fit names them."""
    path = need_file(path)
    found = {name.lower(): number(value, f"{path}: {name}") for name, value in PARAMETER.findall(path.read_text())}
    missing = [name for name in fit.SCALARS if name not in found]
    if missing:
        raise PlotError(f"{path}: no parameter {', '.join(name.upper() for name in missing)}")
    return found


def transistor_points(path):
    """Transistor and model frequencies in GHz at the three supplies, as {(kind, mode, factor): GHz}."""
    names = {f"{kind}_{mode}_{factor}_ghz": (kind, mode, factor)
             for kind in ("tran", "model") for mode in MODES for factor in SUPPLY_FACTORS}
    return {key: value for name, value in figures(path, list(names)).items() for key in [names[name]]}


def settle_ns(path, run):
    """Settling time that the start-up bench printed for one run, in ns after enable."""
    text = need_file(path).read_text(errors="replace")
    found = re.findall(rf"(?m)^startup: {re.escape(run)}: settle (\S+) ns", text)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} settle lines for {run}, one wanted")
    return number(found[0], f"{path}: settle of {run}")


def startup_taps(path):
    """Time and the 12 tap waveforms of a start-up run."""
    try:
        time, vectors = read_wrdata(need_file(path))
        return time, [signal(vectors, f"xfix.xdut.t{k}") for k in range(12)]
    except WaveError as error:
        raise PlotError(str(error)) from None


def core_view(run):
    """Whether a run simulated the drawn part or core extracted, or their schematics."""
    part = Path(run) / "netlists" / "frecon_analog.spice"
    try:
        if part.is_file():
            return "extracted frecon_analog" if simulate.part_is_flat(part.read_text()) else "frecon_analog schematic"
        path = need_file(Path(run) / "netlists" / "con_core.spice")
        return "extracted con_core" if simulate.core_is_flat(path.read_text()) else "con_core schematic"
    except simulate.SimulationError as error:
        raise PlotError(f"{error}") from None


def limit(row, bound, path=LIMITS):
    """A bound of a row of the specification's locked limits, or of another configuration."""
    rows = [spec for spec in tomllib.loads(need_file(path).read_text()).get("spec", []) if spec.get("name") == row]
    if len(rows) != 1 or bound not in rows[0]:
        raise PlotError(f"{path}: no {bound} of row {row}")
    return float(rows[0][bound])


def bench_view(folder):
    """Whether a bench ran the drawn part extracted or its schematic, from the cells of its deck."""
    text = need_file(Path(folder) / "cells.spice").read_text()
    if not re.search(r"(?im)^\.subckt\s+frecon_analog\s", text):
        return "frecon_analog schematic"
    try:
        return "extracted frecon_analog" if simulate.part_is_flat(text) else "frecon_analog schematic"
    except simulate.SimulationError as error:
        raise PlotError(f"{folder}: {error}") from None


def track_points(folder):
    """The points of the track bench, and its coefficients, which must agree with those it printed."""
    folder = Path(folder)
    try:
        points = track.read_points(folder / "track.csv")
        found = track.figures(points)
    except track.TrackError as error:
        raise PlotError(str(error)) from None
    printed = figures(folder / "command.log", list(found))
    for name, value in found.items():
        if abs(value - printed[name]) > TRACK_AGREEMENT:
            raise PlotError(f"{folder}: track.csv gives {name} {value:.3f}, the bench printed {printed[name]:.3f}")
    return points, found


def run_kind(run):
    return "signoff run" if (Path(run) / "report.json").is_file() else "signoff sim"


# Model

def model_line(params, mode, celsius, supplies):
    """Model frequency in GHz over supplies, by the model's own equations."""
    return np.array([fit.solve_vddm(params, mode, vdd, celsius)[1] / 1e9 for vdd in supplies])


def check_model(params, points, celsius, supply, where):
    """Fail unless the equations here give the frequencies that the model bench printed."""
    for mode in MODES:
        for factor, scale in SUPPLY_FACTORS.items():
            printed = points[("model", mode, factor)]
            here = model_line(params, mode, celsius, [supply * scale])[0]
            if abs(here - printed) > MODEL_AGREEMENT * printed:
                raise PlotError(f"{where}: the model gives {here:.5f} GHz in {mode} at {supply * scale:.4f} V, "
                                f"the bench printed {printed:.5f} GHz")


# Gathering

def gather(run, model_folder, names=None):
    """Read every input of the plots named (default all), so that a missing one stops the script before it draws."""
    run, model_folder = Path(run), Path(model_folder)
    wanted = set(PLOTS if names is None else names)
    if not run.is_dir():
        raise PlotError(f"{run}: no run folder")
    data = {"run": run, "kind": run_kind(run)}
    if wanted & {"phase_mismatch.png", "startup_ss_hot.png", "supply_current.png"}:
        data["view"] = core_view(run)
    if "freq_supply.png" in wanted:
        gather_model(data, model_folder)
    if "phase_mismatch.png" in wanted:
        gather_phase(data, run)
    if "startup_ss_hot.png" in wanted:
        gather_startup(data, run)
    if "supply_current.png" in wanted:
        gather_current(data, run)
    if "track_temp.png" in wanted:
        gather_track(data, run)
    return data


def gather_model(data, model_folder):
    if not model_folder.is_dir():
        raise PlotError(f"{model_folder}: no model run folder")

    # Read the model run of each corner
    say(f"model runs in {model_folder}")
    data["model"] = {}
    for corner in CORNERS:
        folder = model_folder / corner
        celsius, supply = corner_conditions(folder / "header.spice")
        params = model_params(folder / "frecon_params.svh")
        points = transistor_points(folder / "command.log")
        check_model(params, points, celsius, supply, folder)
        data["model"][corner] = {"celsius": celsius, "supply": supply, "params": params, "points": points}
        say(f"{corner} at {celsius:g} C and {supply:g} V, the model's equations agree with the bench")
    data["model_view"] = core_view(model_folder.parent.parent)
    data["model_kind"] = run_kind(model_folder.parent.parent)


def gather_phase(data, run):
    # Read the phase samples
    rows = values(run / "spec" / "values.csv")
    data["phase"] = {mode: phase_samples(rows, f"phase_{mode}") for mode in MODES}
    data["phase_limit"] = limit("phase_m3", "max")
    if limit("phase_m5", "max") != data["phase_limit"]:
        raise PlotError("phase_m3 and phase_m5 have different limits, and the plot draws one")
    for mode in MODES:
        corner, seed, value = worst_sample(data["phase"][mode])
        say(f"phase_{mode}, worst {value:.2f} deg at {corner} sample {seed}")


def gather_startup(data, run):
    # Read the start from enable
    folder = run / "spec" / "startup" / STARTUP_CORNER
    data["startup"] = startup_taps(folder / f"{STARTUP_RUN}.dat")
    data["settle_ns"] = settle_ns(folder / "command.log", STARTUP_RUN)
    data["startup_conditions"] = corner_conditions(folder / "header.spice")
    data["startup_limit"] = limit("startup", "max")
    say(f"{STARTUP_RUN} at {STARTUP_CORNER} settles {data['settle_ns']:.2f} ns after enable")


def gather_current(data, run):
    # Read the supply current
    log = run / "spec" / "supply" / "tt" / "command.log"
    current = figures(log, list(BLOCKS) + ["idd_ma"])
    total = sum(current[name] for name in BLOCKS)
    if abs(total - current["idd_ma"]) > CURRENT_SUM_MA:
        raise PlotError(f"{log}: the blocks add up to {total:.4f} mA, not to idd_ma {current['idd_ma']:.4f} mA")
    data["current"] = current
    data["current_limit"] = limit("supply_current", "max")
    data["current_conditions"] = corner_conditions(run / "spec" / "supply" / "tt" / "header.spice")
    say(f"supply at tt {current['idd_ma']:.3f} mA")


def gather_track(data, run):
    # Read the mesh and the ring over temperature
    folder = run / TRACK_FOLDER
    data["track"], data["track_figures"] = track_points(folder)
    data["track_view"] = bench_view(folder)
    data["track_limit"] = limit("track_temp", "max", CONFIG)
    found = data["track_figures"]
    say(f"track at tt, mesh {found['tc_mesh_pct']:+.2f}%/100 K, ring {found['tc_ring_pct']:+.2f}%/100 K")


# Drawing

def figure(rows=1, columns=1, **options):
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9})
    return plt.subplots(rows, columns, figsize=SIZE_INCHES, dpi=DPI, **options)


def save(fig, caption, path):
    fig.text(0.01, 0.01, caption, fontsize=6.5, color="0.3", va="bottom")
    fig.savefig(path, dpi=DPI)
    plt.close(fig)

    # Store it with a palette to keep the file small
    with Image.open(path) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)
    say(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_frequency(data, path):
    fig, axes = figure(1, 2, sharey=True)
    supplies = np.linspace(*SUPPLY_RANGE, 49)
    for axis, mode in zip(axes, MODES):
        axis.axvspan(0.9, SUPPLY_RANGE[0], color="0.93")
        axis.axvspan(SUPPLY_RANGE[1], 1.5, color="0.93")
        for corner in CORNERS:
            model = data["model"][corner]
            colour = COLOURS[corner]
            axis.plot(supplies, model_line(model["params"], mode, model["celsius"], supplies), color=colour, lw=1.2,
                      label=f"{corner}, {model['celsius']:g} C")
            points = [(model["supply"] * scale, model["points"][("tran", mode, factor)])
                      for factor, scale in SUPPLY_FACTORS.items()]
            axis.plot(*zip(*points), "o", color=colour, ms=3.5, mfc="none")
        axis.set_xlim(1.0, 1.41)
        axis.set_title(f"mode {mode}")
        axis.set_xlabel("supply VDD (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("mesh frequency (GHz)")
    axes[0].legend(loc="upper left", frameon=False)
    fig.suptitle("Mesh frequency against supply, model lines and transistor points", fontsize=9)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    save(fig, f"Points: transistors, {data['model_view']}, {data['model_kind']} of the model bench. Lines: the model\n"
              f"fitted at each corner. Shaded: outside the supply range of 1.08 to 1.32 V.", path)


def plot_phase(data, path):
    fig, axis = figure()
    offsets = {"m3": -0.15, "m5": 0.15}
    markers = {"m3": "o", "m5": "s"}
    for mode in MODES:
        for n, corner in enumerate(CORNERS):
            found = data["phase"][mode][corner]
            axis.plot(np.full(len(found), n + offsets[mode]), found, markers[mode], color=COLOURS[corner], ms=4,
                      mfc="none")
        axis.plot([], [], markers[mode], color="0.2", ms=4, mfc="none", label=f"mode {mode}")
    axis.axhline(data["phase_limit"], color="k", ls="--", lw=1)
    axis.text(len(CORNERS) - 0.55, data["phase_limit"], f"limit {data['phase_limit']:g} deg", ha="right", va="bottom")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_xlim(-0.5, len(CORNERS) - 0.5)
    axis.set_ylim(0, data["phase_limit"] * 1.15)
    axis.set_ylabel("worst |step - 30 deg| (deg)")
    axis.set_title(f"Phase step error of the sorted taps, {SAMPLES} mismatch seeds a corner")
    axis.legend(loc="lower right", frameon=False)
    axis.grid(axis="y", alpha=0.3)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, f"Rows phase_m3 and phase_m5 of spec/values.csv, {data['kind']}, {data['view']}, transistors.", path)


def plot_startup(data, path):
    fig, axis = figure()
    time, taps = data["startup"]
    celsius, supply = data["startup_conditions"]
    # Colour each tap by its phase in the wound order
    for k, tap in enumerate(taps):
        axis.plot(time * 1e9, tap, color=matplotlib.colormaps["hsv"](((210 * k) % 360) / 360), lw=0.8)
    settled = EN_AT + data["settle_ns"] * 1e-9
    axis.axvline(EN_AT * 1e9, color="k", ls=":", lw=1)
    axis.axvline(settled * 1e9, color="k", ls="--", lw=1)
    axis.axvline((EN_AT + data["startup_limit"] * 1e-9) * 1e9, color="tab:red", ls="--", lw=1)
    top = supply * 1.08
    axis.text(EN_AT * 1e9, top, " en rises", va="top", fontsize=7)
    axis.text(settled * 1e9, top, f" settled, {data['settle_ns']:.2f} ns", va="top", fontsize=7)
    axis.text((EN_AT + data["startup_limit"] * 1e-9) * 1e9, top, f" limit {data['startup_limit']:g} ns", va="top",
              fontsize=7, color="tab:red")
    axis.set_xlim(0, time[-1] * 1e9)
    axis.set_ylim(-0.05 * supply, supply * 1.1)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("tap t0 to t11 (V)")
    axis.set_title(f"Start from enable, mode m5 at {STARTUP_CORNER} ({supply:g} V, {celsius:g} C)")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, f"spec/startup/{STARTUP_CORNER}/{STARTUP_RUN}.dat, {data['kind']}, {data['view']}, transistors.", path)


def plot_current(data, path):
    fig, axis = figure()
    current = data["current"]
    names = list(BLOCKS.values()) + ["total"]
    amounts = [current[name] for name in BLOCKS] + [current["idd_ma"]]
    bars = axis.barh(range(len(names)), amounts, color=["tab:blue"] * len(BLOCKS) + ["tab:gray"], height=0.6)
    for bar, amount in zip(bars, amounts):
        axis.text(bar.get_width() + 0.02, bar.get_y() + bar.get_height() / 2, f"{amount:.3f} mA", va="center")
    axis.axvline(data["current_limit"], color="k", ls="--", lw=1)
    axis.text(data["current_limit"], -0.6, f" limit {data['current_limit']:g} mA", ha="left", va="center")
    axis.set_yticks(range(len(names)), names)
    axis.set_ylim(len(names) - 0.5, -0.8)
    axis.set_xlim(0, data["current_limit"] * 1.2)
    axis.set_xlabel("supply current (mA)")
    celsius, supply = data["current_conditions"]
    axis.set_title(f"Supply current by block at tt, {supply:g} V and {celsius:g} C, faster mode")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, f"spec/supply/tt/post.log, {data['kind']}, {data['view']}, transistors.", path)


def plot_track(data, path):
    fig, axis = figure()
    points = data["track"]
    labels = {"mesh": ("tab:blue", "mesh, mode m3"), "ring": ("tab:orange", "ring of 11 sg13g2_inv_1 at fan-out 4")}
    for oscillator, (colour, label) in labels.items():
        room = track.frequency(points, "tt", track.NOMINAL, track.ROOM, oscillator)
        ratios = [track.frequency(points, "tt", track.NOMINAL, celsius, oscillator) / room
                  for celsius in TRACK_TEMPERATURES]
        coefficient = data["track_figures"][f"tc_{oscillator}_pct"]
        axis.plot(TRACK_TEMPERATURES, ratios, "o-", color=colour, ms=4, lw=1.2,
                  label=f"{label}, {coefficient:+.1f}%/100 K ({room / 1e9:.3f} GHz at 27 C)")
    axis.axhline(1.0, color="0.6", lw=0.8)
    axis.set_xlim(-50, 135)
    axis.set_xticks(TRACK_TEMPERATURES)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("frequency over that at 27 C")
    axis.set_title(f"Mesh and kit logic against temperature at tt and {track.NOMINAL:g} V")
    axis.legend(loc="lower left", frameon=False)
    axis.grid(alpha=0.3)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    difference = data["track_figures"]["track_temp_pct"]
    save(fig, f"{TRACK_FOLDER / 'track.csv'}, {data['kind']}, {data['track_view']}, transistors. The coefficients "
              f"differ by {difference:.1f} points\n(row track_temp, at most {data['track_limit']:g}).", path)


PLOTS = {"freq_supply.png": plot_frequency, "phase_mismatch.png": plot_phase,
         "startup_ss_hot.png": plot_startup, "supply_current.png": plot_current, "track_temp.png": plot_track}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "frecon"),
                        help="sign-off run folder (default build/signoff/frecon)")
    parser.add_argument("model", nargs="?", help="model run folder with one folder a corner (default RUN/spec/model)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNGs (default doc)")
    parser.add_argument("--only", action="append", choices=list(PLOTS), help="draw this plot alone (repeatable)")
    arguments = parser.parse_args(argv)
    model = arguments.model or str(Path(arguments.run) / "spec" / "model")
    names = arguments.only or list(PLOTS)
    try:
        data = gather(arguments.run, model, names)
    except PlotError as error:
        sys.exit(f"plots: {error}")
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        PLOTS[name](data, out / name)


if __name__ == "__main__":
    main()
