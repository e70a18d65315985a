#!/usr/bin/env python3
"""Controller bench in Icarus"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# The testbench goes first so that its timescale also covers the RTL
SOURCES = [ROOT / "sim" / "tb_frecon_ctrl.sv", ROOT / "rtl" / "frecon_ctrl.sv", ROOT / "model" / "frecon_taps.sv"]
TIMEOUT_S = 1800


class BenchError(RuntimeError):
    """A controller bench that did not run to its end or whose log cannot be read."""


def parse(log):
    """Figures of one bench log: passed, failures, unknown_outputs, misses and the failed checks."""
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", log, re.MULTILINE)
    if len(summary) != 1:
        raise BenchError(f"{len(summary)} summary lines in the bench log, wanted one")
    passed, failures = map(int, summary[0])
    unknown = re.findall(r"^unknown outputs after reset: (\d+)$", log, re.MULTILINE)
    if len(unknown) != 1:
        raise BenchError(f"{len(unknown)} reset results in the bench log, wanted one")
    counted = re.findall(r"^expected misses: (\d+)$", log, re.MULTILINE)
    if len(counted) != 1:
        raise BenchError(f"{len(counted)} counts of expected misses in the bench log, wanted one")
    lines = log.splitlines()
    failed = [line[5:] for line in lines if line.startswith("FAIL ")]
    misses = [line[15:] for line in lines if line.startswith("expected miss: ")]

    # Hold the counts against the lines they count
    if len(failed) != failures:
        raise BenchError(f"the bench counted {failures} failures but printed {len(failed)}")
    if len(misses) != int(counted[0]):
        raise BenchError(f"the bench counted {counted[0]} expected misses but printed {len(misses)}")
    if passed + failures == 0:
        raise BenchError("the bench made no checks")
    return {"passed": passed, "failures": failures, "unknown_outputs": int(unknown[0]),
            "misses": misses, "failed": failed}


def run(work, sources=SOURCES):
    """Compile and run the bench in work, echoing its progress, and return its log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found on PATH")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "tb_frecon_ctrl.vvp"

    # Compile the testbench, the controller and the tap model
    print("ctrl: compiling", " ".join(Path(source).name for source in sources), flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True, cwd=work)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr}")

    # Run it, echoing every line with a prefix that no figure has
    print("ctrl: running the testbench", flush=True)
    lines = []
    with subprocess.Popen(["stdbuf", "-oL", "vvp", "-n", str(image)] if shutil.which("stdbuf")
                          else ["vvp", "-n", str(image)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=work) as bench:
        try:
            for line in bench.stdout:
                lines.append(line.rstrip("\n"))
                print(f"ctrl: {line.rstrip()}", flush=True)
            bench.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            bench.kill()
            raise BenchError(f"the testbench ran past {TIMEOUT_S} s")
    log = "\n".join(lines) + "\n"
    (work / "tb_frecon_ctrl.log").write_text(log)
    if bench.returncode != 0:
        raise BenchError(f"vvp ended with code {bench.returncode}")
    return log


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl"))
    try:
        found = parse(run(work))
    except BenchError as problem:
        print(f"ctrl: {problem}", file=sys.stderr)
        return 1

    # List the expected misses and the failed checks
    for miss in found["misses"]:
        print(f"ctrl: expected miss, not counted: {miss}")
    for check in found["failed"]:
        print(f"ctrl: failed: {check}")
    print(f"ctrl: {found['passed']} checks passed, {found['failures']} failed, "
          f"{len(found['misses'])} expected misses")
    print(f"failures = {found['failures']}")
    print(f"unknown_outputs = {found['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
