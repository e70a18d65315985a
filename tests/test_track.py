"""Tests of the mesh and ring coefficients and the track bench's decks"""

import re
from pathlib import Path

import pytest

from benches import track as bench
from benches.simulate import SimulationError
from meas import track
from meas.wave import WaveError

CASES = Path(__file__).parent / "cases"


def figures_of(name):
    return track.figures(track.read_points(CASES / name))


# Coefficients

def test_known_coefficients():
    print("mesh -10%/100 K, +15%/100 mV, 36.5%; ring -3%/100 K, +16.5%/100 mV, 47.7%")
    found = figures_of("track_points.csv")
    assert found["tc_mesh_pct"] == pytest.approx(-10.0, abs=1e-6)
    assert found["tc_ring_pct"] == pytest.approx(-3.0, abs=1e-6)
    assert found["vc_mesh_pct"] == pytest.approx(15.0, abs=1e-6)
    assert found["vc_ring_pct"] == pytest.approx(16.5, abs=1e-6)
    assert found["fs_mesh_pct"] == pytest.approx(36.5, abs=1e-6)
    assert found["fs_ring_pct"] == pytest.approx(47.7, abs=1e-6)
    assert found["track_temp_pct"] == pytest.approx(7.0, abs=1e-6)


def test_swapped_ends_turn_the_sign():
    print("the mesh's -40 and 125 C, 1.08 and 1.32 V, ff and ss swapped, the ring kept")
    found = figures_of("track_swapped.csv")
    assert found["tc_mesh_pct"] == pytest.approx(10.0, abs=1e-6)
    assert found["vc_mesh_pct"] == pytest.approx(-15.0, abs=1e-6)
    assert found["fs_mesh_pct"] == pytest.approx((0.6 / 0.819 - 1) * 100, abs=1e-6)
    assert found["tc_ring_pct"] == pytest.approx(-3.0, abs=1e-6)
    print("the mesh now above the ring: |10 - (-3)| = 13")
    assert found["track_temp_pct"] == pytest.approx(13.0, abs=1e-6)


def test_points_survive_the_file(tmp_path):
    print("write the known points and read them back")
    points = track.read_points(CASES / "track_points.csv")
    track.write_points(tmp_path / "track.csv", points)
    again = track.read_points(tmp_path / "track.csv")
    assert track.figures(again) == pytest.approx(track.figures(points))


@pytest.mark.parametrize("name, message", [
    ("track_missing.csv", "0 points at tt 1.20 V 125 C"),
    ("track_twice.csv", "2 points at tt 1.08 V 27 C"),
    ("track_garbled.csv", "track_garbled.csv:5: not a row of numbers"),
    ("track_nan.csv", "not finite"),
    ("track_negative.csv", "mesh at ff 1.20 V 27 C is -819000000.0, not a frequency"),
    ("track_columns.csv", "first line"),
    ("no_track.csv", "no such file"),
])
def test_bad_points_fail(name, message):
    print(f"{name}: {message}")
    with pytest.raises(track.TrackError, match=re.escape(message)):
        track.read_points(CASES / name)


def test_a_missing_point_fails_the_coefficient():
    print("the coefficients of a list without the ss point")
    points = [point for point in track.read_points(CASES / "track_points.csv") if point["process"] != "ss"]
    assert track.temperature_pct(points, "ring") == pytest.approx(-3.0)
    with pytest.raises(track.TrackError, match="0 points at ss"):
        track.fast_slow_pct(points, "ring")


# Decks of the bench

def test_ring_has_eleven_stages_at_fan_out_four():
    print("every ring node drives the next stage and three loads, and the ring closes")
    lines = [line.split() for line in bench.ring_stages().splitlines()]
    assert len(lines) == 11 * 4
    assert all(words[3:] == ["vdd", "0", "sg13g2_inv_1"] for words in lines)
    for node in range(11):
        inputs = [words for words in lines if words[2] == f"ring{node}"]
        assert len(inputs) == 4
        assert sum(words[1] == f"ring{(node + 1) % 11}" for words in inputs) == 1
        drivers = [words for words in lines if words[1] == f"ring{node}"]
        assert len(drivers) == 1 and drivers[0][2] == f"ring{(node - 1) % 11}"


def test_header_takes_the_point(tmp_path):
    print("ss at 1.08 V and 125 C written into the tt header")
    where = {"header": CASES / "track_header.spice", "process": "tt"}
    text = bench.point_header(where, "ss", 1.08, 125)
    assert re.findall(r"(?m)^\.temp .*$", text) == [".temp 125"]
    assert re.findall(r"(?m)^\.param vdd.*$", text) == [".param vdd=1.08"]
    assert "cornerMOSlv.lib mos_ss" in text and "cornerRES.lib res_wcs" in text and "mos_tt" not in text
    text = bench.point_header(where, "tt", 1.2, -40)
    assert ".temp -40\n" in text and "cornerMOSlv.lib mos_tt" in text and "res_typ" in text


def test_header_without_a_temperature_fails(tmp_path):
    print("a header that sets no temperature")
    header = tmp_path / "header.spice"
    header.write_text((CASES / "track_header.spice").read_text().replace(".temp 27\n", ""))
    with pytest.raises(SimulationError, match="0 temperatures"):
        bench.point_header({"header": header, "process": "tt"}, "tt", 1.2, 125)


@pytest.mark.parametrize("process, vdd, celsius", [("ss", "1.2", "27"), ("tt", "1.08", "27"), ("tt", "1.2", "125")])
def test_bench_refuses_other_corners(monkeypatch, tmp_path, process, vdd, celsius):
    print(f"{process} at {vdd} V and {celsius} C")
    settings = {"CORNER": process, "PROCESS": process, "VDD": vdd, "TEMP": celsius, "DIR": str(tmp_path),
                "NETLIST": str(tmp_path / "cells.spice"), "HEADER": str(CASES / "track_header.spice")}
    for name, value in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(SimulationError, match="defined at the typical corner"):
        bench.main()
    assert not list(tmp_path.iterdir())


def test_settled_frequency_of_a_late_start():
    print("n0 runs at 1.1 GHz from 3 ns, so it is settled at 6 ns and not at 4 ns")
    path = CASES / "start_late.dat"
    found, settle = bench.settled_frequency(path, "n0", 1.2, 0.0, 6e-9, 12e-9)
    assert found == pytest.approx(1.1e9, rel=1e-4)
    assert 3e-9 < settle < 6e-9
    with pytest.raises(WaveError, match="n0 is not settled at 4 ns"):
        bench.settled_frequency(path, "n0", 1.2, 0.0, 4e-9, 12e-9)


def test_a_node_that_never_runs_fails():
    print("n3 stays at mid-rail, and a file with a garbled row")
    with pytest.raises(WaveError, match="n3 is not settled"):
        bench.settled_frequency(CASES / "start_late.dat", "n3", 1.2, 0.0, 6e-9, 12e-9)
    with pytest.raises(WaveError, match="not a row of numbers"):
        bench.settled_frequency(CASES / "garbled.dat", "t0", 1.2, 0.0, 6e-9, 12e-9)
