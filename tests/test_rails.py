"""Tests of the rail gradient and current density script"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rails.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("rails", SCRIPT)
rails = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rails)


def run(*options):
    done = subprocess.run([sys.executable, str(SCRIPT), *options], capture_output=True, text=True, timeout=120)
    print(done.stdout)
    return done


def figure(output, name):
    for line in output.splitlines():
        if f"{name} = " in line:
            return float(line.split("=")[1])
    raise AssertionError(f"no {name} in the output")


def test_reads_the_layers():
    print("reading the test LEF")
    layers = rails.read_lef(CASES / "rails_tech.lef")
    assert layers["Metal1"] == {"rsh": 0.135, "jmax": 1.0}
    assert layers["TopVia2"] == {"cut": 2.2, "jmax": 10.0}
    assert layers["TopMetal2"]["rsh"] == 0.0145


def test_ring_fed_opposite_its_load():
    # A ring of 80 um at 0.1 ohm/um, fed at one point and loaded with 1 mA at the
    # opposite point: two 4 ohm halves in parallel drop 2 mV.
    print("solving a ring of known drop")
    network = rails.Network()
    rails.ring(network, "m1", 10.0, 0.1, [0.0, 40.0], [("Metal1", 1.0, 1.0)])
    network.fixed["m1:0.0"] = 0.0
    network.sinks["m1:40.0"] = 1.0
    voltage = network.solve()
    assert voltage["m1:40.0"] == pytest.approx(-2.0, rel=1e-6)
    assert max(current for current, _ in network.currents) == pytest.approx(0.5, rel=1e-6)


def test_ring_fed_next_to_its_load():
    # Loaded 10 um from the feed: 1 ohm against 7 ohm gives 0.875 mV.
    print("solving a ring loaded near its feed")
    network = rails.Network()
    rails.ring(network, "m1", 10.0, 0.1, [0.0, 10.0], [("Metal1", 1.0, 1.0)])
    network.fixed["m1:0.0"] = 0.0
    network.sinks["m1:10.0"] = 1.0
    assert network.solve()["m1:10.0"] == pytest.approx(-0.875, rel=1e-6)


def test_one_pin_ring_matches_the_hand_estimate():
    # Twelve loads round a ring held at one point drop nearly I R / 8 at the far site.
    print("comparing the core ring alone with I R / 8")
    layers = rails.read_lef(CASES / "rails_tech.lef")
    network, sites = rails.before_grid("VDDM", layers, 2.0)
    voltage = network.solve()
    spread = rails.spread([voltage[f"m1:{round(s, 4)}"] for s in sites])
    estimate = 2.0 * 8 * 31.1 * 0.135 / 0.6 / 8
    assert spread == pytest.approx(estimate, rel=0.15)


def test_worst_in_both_orders():
    print("picking the worst gradient in both orders")
    assert rails.worst({"VDD rail": 0.3, "VSS rail": 1.2}) == ("VSS rail", 1.2)
    assert rails.worst({"VSS rail": 1.2, "VDD rail": 0.3}) == ("VSS rail", 1.2)


def test_density_in_both_orders():
    print("picking the densest wire in both orders")
    layers = rails.read_lef(CASES / "rails_tech.lef")
    for order in (1, -1):
        network = rails.Network()
        network.currents = [(0.5, [("Metal1", 0.6, 1.0)]), (0.2, [("Metal1", 0.6, 1.0)])][::order]
        value, ratio = rails.density(network, layers)["Metal1"]
        assert value == pytest.approx(0.5 / 0.6)
        assert ratio == pytest.approx(0.5 / 0.6)


def test_grid_meets_the_budget():
    print("running the script on the test LEF")
    done = run("--lef", str(CASES / "rails_tech.lef"))
    assert done.returncode == 0
    assert figure(done.stdout, "gradient_before_mv") > 10 * figure(done.stdout, "gradient_mv")
    assert figure(done.stdout, "gradient_mv") < rails.BUDGET_MV
    assert figure(done.stdout, "density_before_ratio") > 1.0


@pytest.mark.parametrize("lef", ["rails_missing.lef", "rails_no_topmetal2.lef", "rails_garbled.lef"])
def test_bad_input_fails(lef):
    print(f"running the script on {lef}")
    done = run("--lef", str(CASES / lef))
    assert done.returncode != 0
    assert "gradient_mv" not in done.stdout
