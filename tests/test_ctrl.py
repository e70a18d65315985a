"""Controller bench: its log reader and a whole run in Icarus."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT))

from benches import ctrl  # noqa: E402


def test_reads_a_passing_log():
    found = ctrl.parse((CASES / "ctrl_pass.log").read_text())
    print("passing log:", found)
    assert found["passed"] == 1350
    assert found["failures"] == 0
    assert found["unknown_outputs"] == 0
    assert len(found["misses"]) == 2
    assert found["misses"][1].startswith("region s_half before t6, outside")


def test_counts_failures_and_unknown_outputs():
    found = ctrl.parse((CASES / "ctrl_fail.log").read_text())
    print("failing log:", found)
    assert found["failures"] == 2
    assert found["unknown_outputs"] == 3
    assert found["failed"][0] == "outputs known after reset"
    assert len(found["misses"]) == 1


def test_a_log_without_summary_fails():
    with pytest.raises(ctrl.BenchError, match="summary"):
        ctrl.parse((CASES / "ctrl_no_summary.log").read_text())


def test_a_garbled_log_fails():
    # The reset count is not a number and one FAIL line is not counted
    with pytest.raises(ctrl.BenchError):
        ctrl.parse((CASES / "ctrl_garbled.log").read_text())


def test_an_empty_log_fails():
    with pytest.raises(ctrl.BenchError):
        ctrl.parse("")


def test_a_missing_source_fails(tmp_path):
    with pytest.raises(ctrl.BenchError, match="iverilog failed"):
        ctrl.run(tmp_path, [tmp_path / "missing.sv", *ctrl.SOURCES[1:]])


def test_controller_bench(tmp_path):
    found = ctrl.parse(ctrl.run(tmp_path))
    print("bench:", {key: found[key] for key in ("passed", "failures", "unknown_outputs")})
    assert found["failures"] == 0, "\n".join(found["failed"])
    assert found["unknown_outputs"] == 0
    assert found["passed"] > 1300

    # Every region edge has its outside case, every corner case holds, and each miss is
    # a whole period
    assert len(found["misses"]) == 5
    assert not [miss for miss in found["misses"] if "early" in miss or "late" in miss]
    for miss in found["misses"]:
        assert "worst |error| 11." in miss or "worst |error| 12." in miss, miss
