#!/usr/bin/env python3
"""Phase step spread over mismatch seeds"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "frecon.limits.toml"
MODES = ("m3", "m5")
FIGURE = re.compile(r"^\s*(step_err_(m3|m5)_deg)\s*=\s*(\S+)\s*$")


class YieldError(RuntimeError):
    """A sample, figure or limit that is missing or cannot be read."""


def say(text):
    print(f"yield: {text}", flush=True)


def limit(mode, path=LIMITS):
    """The max of row phase_MODE in the locked limits (deg)."""
    path = Path(path)
    if not path.is_file():
        raise YieldError(f"{path}: no such file")
    rows = [row for row in tomllib.loads(path.read_text()).get("spec", []) if row.get("name") == f"phase_{mode}"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise YieldError(f"{path}: no max of row phase_{mode}")
    return float(rows[0]["max"])


def sample_figures(path):
    """The step error of each mode that one sample's post script printed, as {mode: deg}."""
    path = Path(path)
    if not path.is_file():
        raise YieldError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            if line.lstrip().startswith("step_err_"):
                raise YieldError(f"{path}:{number}: unparsed line {line.strip()!r}")
            continue
        mode = match[2]
        if mode in found:
            raise YieldError(f"{path}:{number}: {match[1]} printed twice")
        try:
            value = float(match[3])
        except ValueError:
            raise YieldError(f"{path}:{number}: {match[1]} is {match[3]!r}, not a number") from None
        if not math.isfinite(value) or value < 0:
            raise YieldError(f"{path}:{number}: {match[1]} is {match[3]}, not a finite error")
        found[mode] = value
    missing = [f"step_err_{mode}_deg" for mode in MODES if mode not in found]
    if missing:
        raise YieldError(f"{path}: no {', '.join(missing)}")
    return found


def read_run(run, corner, samples, bench="phase"):
    """The step errors of samples 1 to samples at corner, as {mode: [deg, ...]} in sample order."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise YieldError(f"{folder}: no bench folder")

    # Hold the run to exactly the samples asked for
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    present = {int(match[1]) for entry in folder.iterdir() for match in [pattern.match(entry.name)] if match}
    wanted = set(range(1, samples + 1))
    if present - wanted:
        extra = sorted(present - wanted)
        raise YieldError(f"{folder}: samples {extra[0]} to {extra[-1]} at {corner} beyond the {samples} asked for")
    if wanted - present:
        absent = sorted(wanted - present)
        raise YieldError(f"{folder}: {len(absent)} of {samples} samples at {corner} missing, first sample {absent[0]}")

    errors = {mode: [] for mode in MODES}
    for sample in range(1, samples + 1):
        figures = sample_figures(folder / f"{corner}_sample_{sample}" / "post.log")
        for mode in MODES:
            errors[mode].append(figures[mode])
    return errors


def spread(values, bound):
    """Count, mean, sample sigma, mean plus three sigma and the fraction above bound."""
    count = len(values)
    if count < 2:
        raise YieldError(f"{count} samples, at least 2 needed for a sigma")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    above = sum(value > bound for value in values)
    return {"count": count, "mean": mean, "sigma": sigma, "three_sigma": mean + 3 * sigma,
            "above": above, "fraction": above / count, "worst": max(values), "worst_sample": values.index(max(values)) + 1}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spread of the phase step error over the mismatch samples of a run.")
    parser.add_argument("run", help="signoff sim output folder")
    parser.add_argument("--corner", default="ss_cold", help="corner of the samples (default ss_cold)")
    parser.add_argument("--samples", type=int, required=True, help="number of samples the run must hold")
    parser.add_argument("--limits", default=str(LIMITS), help="locked limits with rows phase_m3 and phase_m5")
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("--samples must be at least 2")

    try:
        bounds = {mode: limit(mode, arguments.limits) for mode in MODES}
        say(f"reading {arguments.samples} samples at {arguments.corner} from {arguments.run}")
        errors = read_run(arguments.run, arguments.corner, arguments.samples)
    except YieldError as error:
        print(f"yield FAILED: {error}", flush=True)
        return 1

    # Print one line a mode
    for mode in MODES:
        figures = spread(errors[mode], bounds[mode])
        print(f"{mode}: samples {figures['count']}, mean {figures['mean']:.3f} deg, sigma {figures['sigma']:.3f} deg, "
              f"mean + 3 sigma {figures['three_sigma']:.3f} deg, above {bounds[mode]:g} deg {figures['fraction']:.2%} "
              f"({figures['above']} of {figures['count']}), worst {figures['worst']:.3f} deg at sample "
              f"{figures['worst_sample']}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
