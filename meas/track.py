"""Sensitivities of the mesh against a ring of kit logic"""

import csv
import math
from pathlib import Path

COLD, ROOM, HOT = -40.0, 27.0, 125.0
LOW, NOMINAL, HIGH = 1.08, 1.2, 1.32
POINTS = (("tt", NOMINAL, COLD), ("tt", NOMINAL, ROOM), ("tt", NOMINAL, HOT), ("tt", LOW, ROOM), ("tt", HIGH, ROOM),
          ("ss", NOMINAL, ROOM), ("ff", NOMINAL, ROOM))
OSCILLATORS = ("mesh", "ring")
COLUMNS = ["process", "vdd_v", "temp_c", "mesh_ghz", "ring_ghz"]
# Supplies and temperatures are matched within this, to allow for their printed form
SAME = 1e-6


class TrackError(ValueError):
    """A point list with a missing, repeated or unreadable point."""


def point_name(process, vdd, celsius):
    return f"{process} {vdd:.2f} V {celsius:g} C"


def frequency(points, process, vdd, celsius, oscillator):
    """The frequency of one oscillator at one point of a list of point records."""
    found = [point[oscillator] for point in points if point["process"] == process
             and abs(point["vdd"] - vdd) < SAME and abs(point["temp"] - celsius) < SAME]
    if len(found) != 1:
        raise TrackError(f"{len(found)} points at {point_name(process, vdd, celsius)}, one wanted")
    value = found[0]
    if not (math.isfinite(value) and value > 0):
        raise TrackError(f"{oscillator} at {point_name(process, vdd, celsius)} is {value}, not a frequency")
    return value


def temperature_pct(points, oscillator):
    """Change from -40 to 125 C over the frequency at 27 C, in % per 100 K, at tt and 1.2 V."""
    cold, room, hot = (frequency(points, "tt", NOMINAL, celsius, oscillator) for celsius in (COLD, ROOM, HOT))
    return (hot - cold) / room / (HOT - COLD) * 100 * 100


def supply_pct(points, oscillator):
    """Change from 1.08 to 1.32 V over the frequency at 1.2 V, in % per 100 mV, at tt and 27 C."""
    low, nominal, high = (frequency(points, "tt", vdd, ROOM, oscillator) for vdd in (LOW, NOMINAL, HIGH))
    return (high - low) / nominal / (HIGH - LOW) * 0.1 * 100


def fast_slow_pct(points, oscillator):
    """Frequency at ff over that at ss, less one, in %, at 1.2 V and 27 C."""
    fast, slow = (frequency(points, process, NOMINAL, ROOM, oscillator) for process in ("ff", "ss"))
    return (fast / slow - 1) * 100


def figures(points):
    """Every coefficient of both oscillators, and how far the mesh's temperature coefficient is from the ring's."""
    found = {}
    for oscillator in OSCILLATORS:
        found[f"tc_{oscillator}_pct"] = temperature_pct(points, oscillator)
        found[f"vc_{oscillator}_pct"] = supply_pct(points, oscillator)
        found[f"fs_{oscillator}_pct"] = fast_slow_pct(points, oscillator)
    found["track_temp_pct"] = abs(found["tc_mesh_pct"] - found["tc_ring_pct"])
    return found


def write_points(path, points):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for point in points:
            writer.writerow([point["process"], f"{point['vdd']:.4f}", f"{point['temp']:g}",
                             f"{point['mesh'] / 1e9:.7f}", f"{point['ring'] / 1e9:.7f}"])


def read_points(path):
    """The point records of a CSV that write_points wrote, frequencies in Hz."""
    path = Path(path)
    if not path.is_file():
        raise TrackError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise TrackError(f"{path}: the first line is not {','.join(COLUMNS)}")
    points = []
    for line, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise TrackError(f"{path}:{line}: {len(fields)} fields, {len(COLUMNS)} wanted")
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError:
            raise TrackError(f"{path}:{line}: not a row of numbers after the process") from None
        if not all(map(math.isfinite, numbers)):
            raise TrackError(f"{path}:{line}: a value is not finite")
        vdd, celsius, mesh, ring = numbers
        points.append({"process": fields[0], "vdd": vdd, "temp": celsius, "mesh": mesh * 1e9, "ring": ring * 1e9})
    for process, vdd, celsius in POINTS:
        for oscillator in OSCILLATORS:
            frequency(points, process, vdd, celsius, oscillator)
    return points
