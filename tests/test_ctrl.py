"""Controller testbench in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# The bench goes first so that its timescale also covers the RTL
SOURCES = [ROOT / "sim" / "tb_frecon_ctrl.sv", ROOT / "rtl" / "frecon_ctrl.sv"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def test_controller_bench(tmp_path):
    image = tmp_path / "tb_frecon_ctrl.vvp"

    # Compile the controller with its bench
    print("compiling", *[str(s.relative_to(ROOT)) for s in SOURCES])
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, SOURCES)],
                   check=True, cwd=tmp_path)

    # Run it and keep the log beside the image
    print("running the bench")
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=900)
    (tmp_path / "tb_frecon_ctrl.log").write_text(result.stdout + result.stderr)
    print(result.stdout)
    assert result.returncode == 0, result.stderr

    # Read the summary line
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert len(summary) == 1, "no summary line from the bench"
    passed, failed = map(int, summary[0])
    unknown = re.findall(r"^unknown outputs after reset: (\d+)$", result.stdout, re.MULTILINE)
    assert len(unknown) == 1, "no reset result from the bench"
    assert failed == 0, "\n".join(l for l in result.stdout.splitlines() if l.startswith("FAIL"))
    assert passed > 900
    assert int(unknown[0]) == 0
