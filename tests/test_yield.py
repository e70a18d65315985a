"""Tests of the phase spread over mismatch seeds"""

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "meas" / "yield.py"
CASES = Path(__file__).parent / "cases"
RUN = CASES / "yield_run"

# Load by path, because yield is a Python keyword
spec = importlib.util.spec_from_file_location("phase_yield", SCRIPT)
phase_yield = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phase_yield)

# Samples 1 to 5 of the case run
M3 = [1.0, 2.0, 3.0, 4.0, 5.0]
M5 = [6.0, 2.0, 2.5, 4.5, 1.0]


def run(folder, *options):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder), *options],
                          capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr)
    return done


@pytest.fixture
def copied(tmp_path):
    return Path(shutil.copytree(RUN, tmp_path / "run"))


def sample_log(folder, sample):
    return folder / "spec" / "phase" / f"ss_cold_sample_{sample}" / "post.log"


# Known answers

def test_step_errors_are_read_in_sample_order():
    print("the step lines of each mode, not the fundamental or rising ones beside them")
    assert phase_yield.read_run(RUN, "ss_cold", 5) == {"m3": M3, "m5": M5}


@pytest.mark.parametrize("values, mean, sigma, above, worst", [
    (M3, 3.0, math.sqrt(2.5), 1, (5.0, 5)),
    (M5, 3.2, math.sqrt(4.075), 2, (6.0, 1)),
])
def test_spread_of_known_samples(values, mean, sigma, above, worst):
    print(f"{values}: mean {mean}, sample sigma {sigma:.4f}, {above} above 4 deg, worst first or last")
    figures = phase_yield.spread(values, 4.0)
    assert figures["count"] == 5
    assert figures["mean"] == pytest.approx(mean, abs=1e-9)
    assert figures["sigma"] == pytest.approx(sigma, abs=1e-9)
    assert figures["three_sigma"] == pytest.approx(mean + 3 * sigma, abs=1e-9)
    assert figures["above"] == above
    assert figures["fraction"] == pytest.approx(above / 5)
    assert (figures["worst"], figures["worst_sample"]) == worst


def test_a_sample_at_the_limit_is_not_above_it():
    print("4.0 deg against a 4 deg limit counts as met")
    assert phase_yield.spread([4.0, 3.0], 4.0)["above"] == 0
    assert phase_yield.spread([4.001, 3.0], 4.0)["above"] == 1


def test_script_prints_each_mode():
    done = run(RUN, "--samples", "5")
    assert done.returncode == 0
    assert ("m3: samples 5, mean 3.000 deg, sigma 1.581 deg, mean + 3 sigma 7.743 deg, above 4 deg 20.00% (1 of 5), "
            "worst 5.000 deg at sample 5") in done.stdout
    assert ("m5: samples 5, mean 3.200 deg, sigma 2.019 deg, mean + 3 sigma 9.256 deg, above 4 deg 40.00% (2 of 5), "
            "worst 6.000 deg at sample 1") in done.stdout


def test_limit_comes_from_the_locked_rows():
    assert phase_yield.limit("m3") == 4.0
    assert phase_yield.limit("m5") == 4.0


# Missing and garbled input

@pytest.mark.parametrize("samples, reason", [("6", "1 of 6 samples at ss_cold missing, first sample 6"),
                                              ("4", "samples 5 to 5 at ss_cold beyond the 4 asked for")])
def test_wrong_sample_count_fails(samples, reason):
    done = run(RUN, "--samples", samples)
    assert done.returncode == 1
    assert reason in done.stdout


def test_missing_sample_folder_fails(copied):
    shutil.rmtree(sample_log(copied, 3).parent)
    done = run(copied, "--samples", "5")
    assert done.returncode == 1
    assert "missing, first sample 3" in done.stdout


def test_missing_post_log_fails(copied):
    sample_log(copied, 2).unlink()
    done = run(copied, "--samples", "5")
    assert done.returncode == 1
    assert "ss_cold_sample_2/post.log: no such file" in done.stdout


@pytest.mark.parametrize("case, reason", [
    ("yield_post_garbled.log", "step_err_m5_deg is '2.0.00', not a number"),
    ("yield_post_nan.log", "step_err_m3_deg is nan, not a finite error"),
    ("yield_post_no_m5.log", "no step_err_m5_deg"),
])
def test_garbled_sample_fails(copied, case, reason):
    shutil.copy(CASES / case, sample_log(copied, 4))
    done = run(copied, "--samples", "5")
    assert done.returncode == 1
    assert reason in done.stdout


def test_figure_printed_twice_fails(copied):
    path = sample_log(copied, 1)
    path.write_text(path.read_text() + "step_err_m3_deg = 0.5000\n")
    done = run(copied, "--samples", "5")
    assert done.returncode == 1
    assert "step_err_m3_deg printed twice" in done.stdout


def test_other_corner_and_missing_run_fail(tmp_path):
    done = run(RUN, "--samples", "5", "--corner", "ss_hot")
    assert done.returncode == 1
    assert "5 of 5 samples at ss_hot missing" in done.stdout
    done = run(tmp_path / "absent", "--samples", "5")
    assert done.returncode == 1
    assert "no bench folder" in done.stdout


def test_missing_limits_fail(tmp_path):
    done = run(RUN, "--samples", "5", "--limits", str(tmp_path / "none.toml"))
    assert done.returncode == 1
    assert "none.toml: no such file" in done.stdout
