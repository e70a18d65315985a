"""ngspice runs of the command benches"""

import os
import re
import subprocess
import threading
from pathlib import Path

from meas.wave import WaveError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open", re.M)


# Solve with KLU. It takes the same time points and iterations as the default solver,
# within 1e-10 V, and factors the matrix at least twice as fast.
KLU = ".option klu"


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
        KLU,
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


def run_until(path, vectors, data, look, first, minutes=30):
    """Run a deck in ngspice's pipe mode, pausing it to let look judge the waveforms so far.

    The deck holds its .tran line and no control section. At each pause the vectors are
    written to data in the deck's folder, and look(time, waves) gives the simulated time
    of the next pause, or None to end the run there. The first pause is at time first.
    Returns the log, the time and the waves of the run as it ended."""
    folder = path.parent
    marker = "run_until_paused"
    # Line buffering lets each echo through the pipe as it is printed
    process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    timer = threading.Timer(minutes * 60, process.kill)
    timer.start()
    lines = []

    def send(*commands):
        process.stdin.write("".join(f"{command}\n" for command in commands))
        process.stdin.flush()

    def pause():
        send(f"wrdata {data} {vectors}", f"echo {marker}")
        for line in process.stdout:
            lines.append(line)
            if line.strip() == marker:
                break
        else:
            raise SimulationError(f"{path.name}: ngspice ended before its pause")
        found = ERROR.search("".join(lines))
        if found:
            raise SimulationError(f"{path.name} failed ({found[0]}); see {path.with_suffix('.log')}")
        return read_wrdata(folder / data)

    try:
        # Count accepted time points (stop after), because a stop on time puts a
        # breakpoint there and changes every later step
        send("set wr_singlescale", "set wr_vecnames", f"source {path.name}", f"save {vectors}",
             f"stop after {POINTS_FIRST}", "run")
        time, waves = pause()
        stop = tran_stop(path)
        target = first
        while time[-1] < stop * (1 - 1e-9):
            if time[-1] >= target:
                target = look(time, waves)
                if target is None:
                    break
            rate = len(time) / time[-1]
            points = len(time) + max(POINTS_LEAST, int(rate * (target - time[-1])))
            send("delete all", f"stop after {points}", "resume")
            time, waves = pause()
        send("quit")
        process.stdin.close()
        lines.extend(process.stdout)
        process.wait()
    except (BrokenPipeError, WaveError) as error:
        process.kill()
        process.wait()
        raise SimulationError(f"{path.name} failed ({error}); see {path.with_suffix('.log')}") from None
    finally:
        timed_out = not timer.is_alive()
        timer.cancel()
        path.with_suffix(".log").write_text("".join(lines))
    if timed_out:
        raise SimulationError(f"{path.name} had not finished after {minutes} minutes")
    return "".join(lines), time, waves


def tran_stop(path):
    """The stop time of the .tran line of a deck, in seconds."""
    found = re.search(r"(?im)^\.tran\s+\S+\s+(\S+)", path.read_text())
    if not found:
        raise SimulationError(f"{path.name} has no .tran line")
    return spice_number(found[1])


def spice_number(text):
    """The value of a SPICE number with its scale suffix (10p, 4.5n, 2meg)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt]?)[a-z]*", text.strip().lower())
    if not found:
        raise SimulationError(f"{text!r} is not a SPICE number")
    return float(found[1]) * SCALE[found[2]]


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
# Points of the first pause, and the least points between two pauses
POINTS_FIRST = 50
POINTS_LEAST = 20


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


PART = "xfix.xdut"
FIXTURE = "xfix en mode_in clk vdd vdd 0 analog_fixture"
MOS = re.compile(r"sg13_lv_[np]mos", re.I)


def subcircuit(text, name):
    """The lines of subcircuit name in a netlist, continuations joined, comments dropped."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
    if not found:
        raise SimulationError(f"no {name} is defined")
    lines = re.sub(r"\n\+", " ", found[0]).split("\n")
    return [line.split() for line in lines if line.strip() and not line.startswith("*")]


def netlist_text(where, cell):
    """The text that defines cell as simulated here: the netlist's, which decks include
    first, else the one that the fixture includes."""
    text = Path(where["netlist"]).read_text()
    if re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
        return text
    return (ROOT / "spice" / f"{cell}.spice").read_text()


def core_text(where):
    return netlist_text(where, "con_core")


def part_text(where):
    return netlist_text(where, "frecon_analog")


def is_flat(text, cell, child):
    """Whether cell in text is an extraction, flat, with no instance of its child."""
    lines = subcircuit(text, cell)
    return not any(words[0].lower() == child for words in lines)


def core_is_flat(text):
    return is_flat(text, "con_core", "xmesh")


def part_is_flat(text):
    return is_flat(text, "frecon_analog", "xcore")


def net(where, path):
    """Probe name of a net of frecon_analog, given by its schematic path (xcore.xmesh.p1).

    An extraction is flat and keeps a child's net as its path joined with underscores.
    Nets labelled on the part's own level (t0, s1, vddm) keep their name in every view."""
    parts = path.lower().split(".")
    if part_is_flat(part_text(where)):
        return f"{PART}.{'_'.join(parts)}"
    if parts[0] == "xcore" and len(parts) > 2 and core_is_flat(core_text(where)):
        return f"{PART}.xcore.{'_'.join(parts[1:])}"
    return f"{PART}.{'.'.join(parts)}"


def devices(text, cell, model, gate, ends, prefix=PART):
    """Probe paths of the devices of model in cell whose gate net is gate (None: any)
    and whose channel joins the two nets of ends."""
    found = []
    wanted = {end.lower() for end in ends}
    for words in subcircuit(text, cell):
        plain = [word for word in words if "=" not in word]
        if len(plain) != 6 or not MOS.fullmatch(plain[5]) or plain[5].lower() != model.lower():
            continue
        drain, gate_net, source = (word.lower() for word in plain[1:4])
        if {drain, source} == wanted and (gate is None or gate_net in gate):
            found.append(f"{prefix}.{plain[0].lower()}.n{plain[5].lower()}")
    return found


def switch_devices(where, instance, cell, rail):
    """Probe paths of the PMOS fingers that feed rail from VDD: the header (VDDM) or the
    prescaler's switch (VDDP)."""
    text = part_text(where)
    if part_is_flat(text):
        found = devices(text, "frecon_analog", "sg13_lv_pmos", None, ("vdd", rail))
    else:
        found = devices(netlist_text(where, cell), cell, "sg13_lv_pmos", None, ("vdd", rail), f"{PART}.{instance}")
    if not found:
        raise SimulationError(f"no PMOS joins VDD to {rail} in {cell}")
    return found
