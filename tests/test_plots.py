"""Tests of the datasheet plots' readers"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
RUN = CASES / "plots_run"
MODEL = RUN / "spec" / "model"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


# Phase samples

def test_phase_samples_in_seed_order():
    print("12 samples a corner, sample n at 1 + 0.1 n deg plus 0.01 deg a corner")
    samples = plots.phase_samples(plots.values(RUN / "spec" / "values.csv"), "phase_m5")
    assert set(samples) == set(plots.CORNERS)
    assert samples["ss_hot"][:3] == pytest.approx([1.11, 1.21, 1.31])
    assert samples["ss_cold"][6] == pytest.approx(1.72)


def test_worst_sample_in_both_orders():
    print("the worst of m3 is the first sample at tt, the worst of m5 the last at ff_cold")
    rows = plots.values(RUN / "spec" / "values.csv")
    assert plots.worst_sample(plots.phase_samples(rows, "phase_m3")) == ("tt", 1, pytest.approx(3.9))
    assert plots.worst_sample(plots.phase_samples(rows, "phase_m5")) == ("ff_cold", 12, pytest.approx(3.8))


@pytest.mark.parametrize("name", ["plots_values_short.csv", "plots_values_twice.csv"])
def test_phase_samples_missing_or_repeated_fail(name):
    print(f"{name}: a sample at ss_cold is missing or repeated")
    with pytest.raises(plots.PlotError, match="ss_cold"):
        plots.phase_samples(plots.values(CASES / name), "phase_m5")


def test_values_garbled_and_missing_fail():
    print("a value 1.3.1 and a missing values.csv")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.values(CASES / "plots_values_garbled.csv")
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.values(CASES / "no_values.csv")


# Figures of the benches

def test_supply_figures():
    print("1.0, 0.4 and 0.2 mA by block")
    found = plots.figures(RUN / "spec" / "supply" / "tt" / "command.log", list(plots.BLOCKS))
    assert found == {"idd_mesh_ma": 1.0, "idd_buffers_ma": 0.4, "idd_prescaler_ma": 0.2}


@pytest.mark.parametrize("name, message", [("plots_post_missing.log", "no figure idd_buffers_ma"),
                                           ("plots_post_garbled.log", "not a finite number")])
def test_supply_figure_missing_or_garbled_fails(name, message):
    print(f"{name}: {message}")
    with pytest.raises(plots.PlotError, match=message):
        plots.figures(CASES / name, list(plots.BLOCKS))


def test_conditions_from_header_and_deck():
    print("ss_hot at 125 C and 1.08 V; a deck that repeats an agreeing vdd")
    assert plots.corner_conditions(MODEL / "ss_hot" / "header.spice") == (125.0, 1.08)
    assert plots.corner_conditions(RUN / "spec" / "supply" / "tt" / "header.spice") == (27.0, 1.2)
    with pytest.raises(plots.PlotError, match="temperatures"):
        plots.corner_conditions(CASES / "plots_core_schematic.spice")


def test_settle_time():
    print("enable_m5 settles 5.25 ns after enable, enable_m3 3.00 ns")
    log = RUN / "spec" / "startup" / "ss_hot" / "command.log"
    assert plots.settle_ns(log, "enable_m5") == pytest.approx(5.25)
    assert plots.settle_ns(log, "enable_m3") == pytest.approx(3.0)
    with pytest.raises(plots.PlotError, match="finite"):
        plots.settle_ns(CASES / "plots_settle_nan.log", "enable_m5")
    with pytest.raises(plots.PlotError, match="0 settle lines"):
        plots.settle_ns(log, "random1_m5")


def test_startup_taps_by_name():
    print("the columns run t11 to t0, and tap k sits at 0.05 k V")
    time, taps = plots.startup_taps(RUN / "spec" / "startup" / "ss_hot" / "enable_m5.dat")
    assert time[-1] == pytest.approx(16e-9)
    assert [float(tap[0]) for tap in taps] == pytest.approx([0.05 * k for k in range(12)])
    with pytest.raises(plots.PlotError, match="no vector xfix.xdut.t5"):
        plots.startup_taps(CASES / "plots_enable_no_t5.dat")


def test_core_view(tmp_path):
    print("a flat con_core is the extraction, one with a mesh instance the schematic")
    assert plots.core_view(RUN) == "extracted con_core"
    (tmp_path / "netlists").mkdir()
    shutil.copy(CASES / "plots_core_schematic.spice", tmp_path / "netlists" / "con_core.spice")
    assert plots.core_view(tmp_path) == "con_core schematic"
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.core_view(tmp_path / "nothing")


# Model

def test_model_known_frequencies():
    print("2 GHz gain, alpha 2, 0.2 V threshold, no header drop: 1.66667 GHz at tt, 1.33529 GHz at 125 C and 1.08 V")
    params = plots.model_params(MODEL / "tt" / "frecon_params.svh")
    assert plots.model_line(params, "m3", 27, [1.2])[0] == pytest.approx(1.66667, rel=1e-5)
    assert plots.model_line(params, "m3", 125, [1.08])[0] == pytest.approx(1.33529, rel=1e-5)
    assert plots.model_line(params, "m5", 27, [1.2])[0] == pytest.approx(1.58333, rel=1e-5)


def test_model_agrees_with_its_bench_and_fails_when_not(tmp_path):
    print("the printed model figures at ss_cold, then one moved by 0.1%")
    folder = MODEL / "ss_cold"
    params = plots.model_params(folder / "frecon_params.svh")
    points = plots.transistor_points(folder / "command.log")
    plots.check_model(params, points, -40, 1.08, folder)
    points[("model", "m5", "105")] *= 1.001
    with pytest.raises(plots.PlotError, match="m5 at 1.1340 V"):
        plots.check_model(params, points, -40, 1.08, folder)


def test_model_parameter_missing_fails():
    print("a parameter file without ALPHA")
    with pytest.raises(plots.PlotError, match="ALPHA"):
        plots.model_params(CASES / "plots_params_missing.svh")


def test_current_that_does_not_add_up_fails(tmp_path):
    print("blocks of 1.6 mA against a total of 1.8 mA")
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    shutil.copy(CASES / "plots_post_sum.log", run / "spec" / "supply" / "tt" / "command.log")
    with pytest.raises(plots.PlotError, match="add up to 1.6000 mA"):
        plots.gather(run, run / "spec" / "model")


# Mesh against kit logic

def test_track_points_and_their_figures():
    print("mesh -10%/100 K and ring -3%/100 K from track.csv, as the bench printed them")
    points, found = plots.track_points(RUN / "spec" / "track" / "tt")
    assert found["tc_mesh_pct"] == pytest.approx(-10.0)
    assert found["tc_ring_pct"] == pytest.approx(-3.0)
    assert found["track_temp_pct"] == pytest.approx(7.0)
    assert plots.bench_view(RUN / "spec" / "track" / "tt") == "extracted frecon_analog"


def test_track_figures_that_disagree_fail(tmp_path):
    print("the bench printed -3.010%/100 K for the ring, the points give -3.000")
    shutil.copytree(RUN / "spec" / "track" / "tt", tmp_path / "tt")
    shutil.copy(CASES / "plots_track_printed.log", tmp_path / "tt" / "command.log")
    with pytest.raises(plots.PlotError, match="tc_ring_pct -3.000, the bench printed -3.010"):
        plots.track_points(tmp_path / "tt")


def test_track_points_missing_or_garbled_fail(tmp_path):
    print("a track.csv without the 125 C point, one with a garbled value, and none at all")
    for name, message in (("track_missing.csv", "0 points at tt 1.20 V 125 C"), ("track_garbled.csv", "not a row")):
        shutil.copytree(RUN / "spec" / "track" / "tt", tmp_path / name)
        shutil.copy(CASES / name, tmp_path / name / "track.csv")
        with pytest.raises(plots.PlotError, match=message):
            plots.track_points(tmp_path / name)
    with pytest.raises(plots.PlotError, match="track.csv: no such file"):
        plots.track_points(tmp_path)


def test_track_plot_alone_needs_only_its_folder(tmp_path):
    print("a run folder that holds the track bench alone, and one without it")
    run = tmp_path / "run"
    shutil.copytree(RUN / "spec" / "track", run / "spec" / "track")
    plots.main([str(run), "--only", "track_temp.png", "--out", str(tmp_path / "png")])
    assert [path.name for path in (tmp_path / "png").iterdir()] == ["track_temp.png"]
    shutil.rmtree(run / "spec" / "track")
    with pytest.raises(SystemExit, match="track.csv: no such file"):
        plots.main([str(run), "--only", "track_temp.png", "--out", str(tmp_path / "none")])


# Whole script

def test_script_writes_every_plot_small(tmp_path):
    print("every PNG 600 x 400 pixels and under 60 kB")
    from PIL import Image
    plots.main([str(RUN), "--out", str(tmp_path)])
    for name in plots.PLOTS:
        with Image.open(tmp_path / name) as image:
            assert image.size == (600, 400)
        assert (tmp_path / name).stat().st_size < 60_000


def test_script_fails_before_drawing_when_a_run_is_missing(tmp_path):
    print("a run without its supply folder, and a model folder that does not exist")
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    shutil.rmtree(run / "spec" / "supply")
    with pytest.raises(SystemExit, match="command.log: no such file"):
        plots.main([str(run), "--out", str(tmp_path / "png")])
    with pytest.raises(SystemExit, match="no model run folder"):
        plots.main([str(RUN), str(tmp_path / "model"), "--out", str(tmp_path / "png")])
    assert not list(tmp_path.glob("png/*.png"))
