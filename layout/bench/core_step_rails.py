#!/usr/bin/env python3
"""con_core tap step with the supply rails as resistors"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))

import rails  # noqa: E402

SUPPLIES = {"VDDM": "vdd", "VDD": "vdd", "VSS": "0"}

# Loop rows join the rings through the gaps next to site 0 and site 4 (side, x)
LOOP_ENTRIES = {"VSS": [(0, -6.9), (1, -6.9)], "VDDM": [(0, -6.3), (1, -6.3)], "VDD": []}
LOOP_ROWS = {"x1": 0, "x2": 0, "x4": 0, "x3": 1, "x5": 1, "x6": 1}


def log(line):
    print(f"core_step_rails: {line}", flush=True)


def spice_name(net, node):
    return f"{net}_{node}".replace(":", "_").replace(".", "p").replace("-", "m")


def network_lines(net, layers, grid):
    """Resistor lines of one supply, and the node of each site and loop entry"""
    r = rails.CORE_RINGS[net]
    entries = [rails.perimeter(q, x, r) for q, x in LOOP_ENTRIES[net]]
    build = rails.with_grid if grid else rails.before_grid
    network, sites = build(net, layers, 0.0, entries)
    names = {node: spice_name(net, node) for node in network.index}
    for node in network.fixed:
        names[node] = SUPPLIES[net]
    lines = [f"* {net} rails, {len(network.resistors)} resistors"]
    nodes = list(network.index)
    for number, (a, b, ohms, _) in enumerate(network.resistors):
        lines.append(f"r{net.lower()}{number} {names[nodes[a]]} {names[nodes[b]]} {ohms:.6g}")
    site_nodes = [names[f"m1:{round(s, 4)}"] for s in sites]
    entry_nodes = [names[f"m1:{round(s, 4)}"] for s in entries]
    return lines, site_nodes, entry_nodes


def place(terminals):
    """Site of a device from the nets on its channel, or a loop row, or None"""
    for net in terminals:
        match = re.fullmatch(r"xmesh_(x\d)_s[np]", net)
        if match:
            return ("row", LOOP_ROWS[match.group(1)])
    for net in terminals:
        match = re.fullmatch(r"n(\d+)|t(\d+)|xb(\d+)_\w+", net)
        if match:
            return ("site", int(next(group for group in match.groups() if group)))
    return None


def split_core(lines, site_nodes, entry_nodes):
    """The extracted con_core with each device's supply on a port of its own site"""
    body = []
    counts = {"site": 0, "row": 0, "rest": 0}
    for line in lines[1:-1]:
        words = line.split()
        if words[0].upper().startswith("X"):
            where = place(words[1:5:2] + words[2:3])
            kind = where[0] if where else "rest"
            counts[kind] += 1
            for i in range(1, 5):
                net = words[i]
                if net in SUPPLIES:
                    if kind == "site":
                        words[i] = f"{net}_s{where[1]}"
                    elif kind == "row" and entry_nodes[net]:
                        words[i] = f"{net}_l{where[1]}"
                    else:
                        words[i] = f"{net}_s1"
            line = " ".join(words)
        elif words[0].upper().startswith("C"):
            # Capacitors stay at site 1, where the one pin was.
            line = " ".join(f"{w}_s1" if w in SUPPLIES else w for w in words)
        body.append(line)
    actual = {}
    for net in SUPPLIES:
        actual.update({f"{net}_s{k}": node for k, node in enumerate(site_nodes[net])})
        actual.update({f"{net}_l{k}": node for k, node in enumerate(entry_nodes[net])})
    signals = [w for w in lines[0].split()[2:] if w not in SUPPLIES]
    out = [f".subckt con_core_rails {' '.join(signals + list(actual))}"] + body + [".ends con_core_rails"]
    return out, signals + list(actual.values()), counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/con_core", help="signoff run folder of con_core")
    parser.add_argument("--corner", default="ff_cold")
    parser.add_argument("--grid", choices=["yes", "no"], default="yes")
    parser.add_argument("--out", required=True)
    parser.add_argument("--lef", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", rails.LEF))
    options = parser.parse_args(argv)

    # Read the deck and the extraction that signoff ran
    folder = Path(options.run) / "spec" / "core_step" / options.corner
    deck = (folder / "run.sp").read_text().splitlines()
    cells = (folder / "cells.spice").read_text().splitlines()
    if "* con_core, extracted by Magic" not in cells:
        log(f"{folder / 'cells.spice'} does not hold the extracted con_core")
        return 1
    start = next(i for i, line in enumerate(cells) if line.startswith(".subckt con_core "))
    stop = next(i for i in range(start, len(cells)) if cells[i].startswith(".ends"))
    layers = rails.read_lef(options.lef)

    # Build the rails and split the core's supplies over them
    grid = options.grid == "yes"
    resistors, site_nodes, entry_nodes = [], {}, {}
    for net in SUPPLIES:
        lines, site_nodes[net], entry_nodes[net] = network_lines(net, layers, grid)
        resistors += lines
    core, ports, counts = split_core(cells[start:stop + 1], site_nodes, entry_nodes)
    log(f"devices on their own site {counts['site']}, on a loop row {counts['row']}, at site 1 {counts['rest']}")
    log(f"{len(resistors)} rail lines, {'with the grid' if grid else 'core rings alone'}")

    # Write the deck with the rails in place of the ideal supplies
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "cells.spice").write_text("\n".join(cells[:stop + 1] + core + cells[stop + 1:]) + "\n")
    body = []
    for line in deck:
        if line.startswith("xdut "):
            line = "xdut " + " ".join(ports) + " con_core_rails"
            body += resistors
        elif line.startswith(".include cells.spice"):
            line = f".include {out.resolve() / 'cells.spice'}"
        body.append(line)
    (out / "run.sp").write_text("\n".join(body) + "\n")

    # Take the run's own ngspice start-up file, which loads the kit's compact models
    init = Path(options.run) / "spice" / ".spiceinit"
    if not init.is_file():
        log(f"no {init}")
        return 1
    (out / ".spiceinit").write_text(init.read_text())

    # Run the deck and the bench's own measurement
    log(f"running ngspice in {out}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True, timeout=3600)
    (out / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (out / "core_step.dat").is_file():
        log(f"ngspice failed, see {out / 'run.log'}")
        return 1
    vdd = [line.split("=")[1] for line in deck if line.startswith(".param vdd=")][-1]
    environment = dict(os.environ, SIGNOFF_DIR=str(out.resolve()), SIGNOFF_VDD=vdd)
    post = subprocess.run([sys.executable, str(ROOT / "layout" / "bench" / "core_step_post.py")],
                          env=environment, capture_output=True, text=True, timeout=600)
    print(post.stdout, end="")
    if post.returncode != 0:
        log(f"measurement failed: {post.stderr.strip()}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
