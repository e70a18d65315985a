"""ngspice runs of the command benches"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open", re.M)


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


def corner():
    """The corner that sign-off set, as a dict of its SIGNOFF_ variables."""
    wanted = ("CORNER", "PROCESS", "VDD", "TEMP", "DIR", "NETLIST", "HEADER")
    missing = [name for name in wanted if f"SIGNOFF_{name}" not in os.environ]
    if missing:
        raise SimulationError(f"not run by sign-off: {', '.join('SIGNOFF_' + name for name in missing)} unset")
    found = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in wanted}
    found["vdd"] = float(found["vdd"])
    found["seed"] = os.environ.get("SIGNOFF_SEED", "")
    found["dir"] = Path(found["dir"])
    return found


def header_text(where):
    return Path(where["header"]).read_text()


def deck(where, name, body, header=None):
    """Write a deck in the run folder from the corner's header, the cells and body."""
    text = "\n".join([
        f"* {name} at {where['corner']}",
        header if header is not None else header_text(where),
        f'.include "{where["netlist"]}"',
        body,
        ".end",
        "",
    ])
    path = where["dir"] / f"{name}.sp"
    path.write_text(text)
    return path


def run(path, minutes=30):
    """Run one deck in its folder with one thread, and return its log."""
    log = path.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path.name} had not finished after {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or ERROR.search(text):
        line = ERROR.search(text)
        raise SimulationError(f"{path.name} failed ({line[0] if line else f'exit {done.returncode}'}); see {log}")
    return text


def with_cosim(where, spice_file):
    """The text of a SPICE file whose d_cosim image is linked into the run folder.

    ngspice lowers the case of a path in sim_args, so the image is linked under a lower-case
    name beside the deck, and the file's own includes are given whole paths."""
    path = ROOT / spice_file
    text = path.read_text()
    image = ROOT / "build" / "sim" / "ctrl.vvp"
    if not image.is_file():
        raise SimulationError(f"{image} is not built (make rtl)")
    link = where["dir"] / "ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    text, count = re.subn(r'sim_args=\["\$ROOT/build/sim/ctrl\.vvp"\]', 'sim_args=["ctrl.vvp"]', text)
    if count != 1:
        raise SimulationError(f"{spice_file} names the controller image {count} times, not once")
    return re.sub(r"(?im)^\.include\s+(\S+)", lambda match: f'.include "{path.parent / match[1]}"', text)


def core_text(where):
    """The text that defines the con_core simulated here: the netlist's, which decks include
    first, else the one that the fixture includes."""
    text = Path(where["netlist"]).read_text()
    if re.search(r"(?im)^\.subckt\s+con_core\s", text):
        return text
    return (ROOT / "spice" / "con_core.spice").read_text()


def core_is_flat(text):
    """Whether the con_core in text is an extraction, flat, with no mesh instance."""
    found = re.search(r"(?ims)^\.subckt\s+con_core\s.*?^\.ends", text)
    if not found:
        raise SimulationError("no con_core is defined")
    return not re.search(r"(?im)^xmesh\s", found[0])
