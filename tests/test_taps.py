"""Tap and prescaler model in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "sim" / "tb_frecon_taps.sv", ROOT / "model" / "frecon_taps.sv"]


def run_bench(tmp_path, sources):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} not found on PATH")
    image = tmp_path / "tb_frecon_taps.vvp"
    print("compiling", *[Path(s).name for s in sources])
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True, cwd=tmp_path)
    print("running the tap model bench")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    print(result.stdout)
    return result


def test_tap_model(tmp_path):
    result = run_bench(tmp_path, SOURCES)
    assert result.returncode == 0, result.stderr
    summary = re.findall(r"^(\d+) failed$", result.stdout, re.MULTILINE)
    assert summary == ["0"], "\n".join(l for l in result.stdout.splitlines() if l.startswith("FAIL"))
    assert result.stdout.count("pass ") == 22


def test_tap_model_catches_swapped_delays(tmp_path):
    # Swap d_s and d_h inside a copy of the model
    source = SOURCES[1].read_text()
    swapped = source.replace("delay_ps(d_s)", "delay_ps(d_x)").replace("delay_ps(d_h)", "delay_ps(d_s)")
    swapped = swapped.replace("delay_ps(d_x)", "delay_ps(d_h)")
    assert swapped != source
    copy = tmp_path / "frecon_taps.sv"
    copy.write_text(swapped)
    result = run_bench(tmp_path, [SOURCES[0], copy])
    assert "FAIL s delay after t6 rises" in result.stdout
    assert "0 failed" not in result.stdout.splitlines()


def test_tap_model_catches_double_frequency(tmp_path):
    # Run the copy's phase field twice as fast
    source = SOURCES[1].read_text()
    doubled = source.replace("rate  = freq_hz;", "rate  = 2.0 * freq_hz;")
    assert doubled != source
    copy = tmp_path / "frecon_taps.sv"
    copy.write_text(doubled)
    result = run_bench(tmp_path, [SOURCES[0], copy])
    assert "FAIL period" in result.stdout
