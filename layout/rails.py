#!/usr/bin/env python3
"""Supply gradient and current density of the drawn rails"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

# Drawn rails, um, side-local x along a side and r from the core's centre
# Core rings (con_core.tcl): one-pin Metal1 rings, pins at x 0 of the bottom side.
CORE_RINGS = {"VDD": 45.97, "VSS": 39.17, "VDDM": 31.1}
CORE_WIDTH = 0.6
PIN = 0.0

# Drops (con_core.tcl): stretches of stack centres, spread at about 2 um
DROP_PITCH = 2.0
DROP_STRETCHES = {
    "VDD": [(-44.9, -11.3), (-10.0, 1.7), (3.0, 5.6), (7.4, 14.7), (16.0, 44.9)],
    "VSS": [(-38.1, -16.6), (-15.3, -8.6), (-6.2, -3.6), (-2.3, 4.4), (7.4, 9.4), (10.7, 17.4), (18.7, 38.1)],
    "VDDM": [(-30.1, -18.9), (-13.9, -12.1), (-10.0, -8.6), (-0.9, 0.9), (3.0, 4.4), (12.1, 13.9), (16.0, 17.4), (18.7, 30.1)],
}
DROP_VIAS = ["Via1", "Via2", "Via3", "Via4"]

# Grid rings over the core (grid.tcl): Metal5 and TopMetal2 of equal width on each ring
GRID_WIDTH = {"VDD": 2.0, "VSS": 3.0, "VDDM": 3.0}
GRID_LAYERS = ["Metal5", "TopMetal2"]

# Feeds of the grid rings (grid.tcl): TopMetal1 spokes to the outer rings, whose
# pins on all four sides hold them at the supply, and the VDDM feed from the header
SPOKE_WIDTH = 2.0
FEEDS = {
    "VDD": {"x": [8.5], "length": 85.6 - 45.97, "cuts": {}},
    "VSS": {"x": [-4.5, 21.5], "length": 83.0 - 39.17, "cuts": {"TopVia2": 1}},
}
VDDM_FEED = (3, -31.1)          # side and x of the corner where the header's feed lands

# Sites: side-local centres of the three sites a side, where the load is drawn
SITES = [-13.0, 0.0, 13.0]

# Currents at ff_cold, mA
# The header carries 2 mA. The tap buffers' share is the tt split (0.672 of 1.101 mA)
# scaled to that current, and it returns through VSS with the mesh's.
HEADER_MA = 2.0
BUFFER_MA = HEADER_MA * 0.672 / 1.101
LOADS = {"VDDM": HEADER_MA, "VDD": BUFFER_MA, "VSS": -(HEADER_MA + BUFFER_MA)}

BUDGET_MV = 2.0
LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def log(line):
    print(f"rails: {line}", flush=True)


def read_lef(path):
    """Sheet resistance, cut resistance and average current limit of each layer"""
    lines = [line.split("#")[0].replace(";", " ").split() for line in Path(path).read_text().splitlines()]
    lines = [words for words in lines if words]
    layers = {}
    name = None
    for number, words in enumerate(lines):
        # A layer definition opens with its TYPE; a via's geometry also names layers.
        opens = number + 1 < len(lines) and lines[number + 1][0] == "TYPE"
        if words[0] == "LAYER" and len(words) == 2 and name is None and opens:
            name = words[1]
            layers[name] = {}
        elif words[0] == "END" and name is not None and words[1:] == [name]:
            name = None
        elif name is not None and words[0] == "RESISTANCE":
            if words[1] == "RPERSQ":
                layers[name]["rsh"] = float(words[2])
            else:
                layers[name]["cut"] = float(words[1])
        elif name is not None and words[:2] == ["DCCURRENTDENSITY", "AVERAGE"]:
            layers[name]["jmax"] = float(words[2])
    return layers


def need(layers, layer, key):
    if layer not in layers or key not in layers[layer]:
        raise ValueError(f"the technology LEF gives no {key} for {layer}")
    return layers[layer][key]


def drops(stretches):
    positions = []
    for start, stop in stretches:
        count = int(np.floor((stop - start) / DROP_PITCH)) + 1
        if count == 1:
            positions.append((start + stop) / 2.0)
        else:
            positions.extend(start + i * (stop - start) / (count - 1) for i in range(count))
    return positions


class Network:
    """Resistors between named nodes, some held at a fixed voltage, solved by nodal analysis"""

    def __init__(self):
        self.index = {}
        self.resistors = []
        self.fixed = {}
        self.sinks = {}

    def node(self, name):
        return self.index.setdefault(name, len(self.index))

    def resistor(self, a, b, ohms, parts=()):
        """parts: (layer, width in um or cuts, share of the current) of the conductor"""
        if ohms <= 0:
            raise ValueError(f"resistor {a} to {b} has {ohms} ohm")
        self.resistors.append((self.node(a), self.node(b), ohms, parts))

    def solve(self):
        size = len(self.index)
        conductance = np.zeros((size, size))
        current = np.zeros(size)
        for a, b, ohms, _ in self.resistors:
            g = 1.0 / ohms
            conductance[a, a] += g
            conductance[b, b] += g
            conductance[a, b] -= g
            conductance[b, a] -= g
        for name, ma in self.sinks.items():
            current[self.index[name]] -= ma
        free = [i for i in range(size) if i not in {self.index[n] for n in self.fixed}]
        voltage = np.zeros(size)
        for name, mv in self.fixed.items():
            voltage[self.index[name]] = mv
        known = voltage.copy()
        rhs = current[free] - conductance[np.ix_(free, range(size))] @ known
        voltage[free] = np.linalg.solve(conductance[np.ix_(free, free)], rhs)
        self.voltage = {name: voltage[i] for name, i in self.index.items()}
        self.currents = [(abs(voltage[a] - voltage[b]) / ohms, parts)
                         for a, b, ohms, parts in self.resistors]
        return self.voltage


def perimeter(q, x, r):
    """Distance along a square ring of half-width r, counter-clockwise from the bottom-left corner"""
    return (q * 2 * r + x + r) % (8 * r)


def ring(network, prefix, r, ohms_per_um, points, parts):
    """Join the points of a square ring in order, each a node named prefix:s"""
    places = sorted({round(s, 4) for s in points})
    total = 8 * r
    for i, s in enumerate(places):
        following = places[(i + 1) % len(places)]
        length = (following - s) % total or total
        network.resistor(f"{prefix}:{s}", f"{prefix}:{following}", length * ohms_per_um, parts)
    return places


def site_points(r):
    return [perimeter(q, x, r) for q in range(4) for x in SITES]


def before_grid(net, layers, load_ma, extra=()):
    """Core ring alone, held at its one pin, loaded at the twelve sites"""
    r = CORE_RINGS[net]
    network = Network()
    sites = site_points(r)
    pin = perimeter(0, PIN, r)
    points = sites + [pin] + list(extra)
    ring(network, "m1", r, need(layers, "Metal1", "rsh") / CORE_WIDTH, points, [("Metal1", CORE_WIDTH, 1.0)])
    network.fixed[f"m1:{round(pin, 4)}"] = 0.0
    for s in sites:
        network.sinks[f"m1:{round(s, 4)}"] = load_ma / len(sites)
    return network, sites


def with_grid(net, layers, load_ma, extra=()):
    """Core ring, drops to the ring over the core, and its feeds"""
    r = CORE_RINGS[net]
    network = Network()
    sites = site_points(r)
    drop_points = [perimeter(q, x, r) for q in range(4) for x in drops(DROP_STRETCHES[net])]
    if net == "VDDM":
        feeds = [perimeter(*VDDM_FEED, r)]
    else:
        feeds = [perimeter(q, x, r) for q in range(4) for x in FEEDS[net]["x"]]
    points = sites + drop_points + list(extra)
    ring(network, "m1", r, need(layers, "Metal1", "rsh") / CORE_WIDTH, points, [("Metal1", CORE_WIDTH, 1.0)])
    width = GRID_WIDTH[net]
    conductance = {layer: width / need(layers, layer, "rsh") for layer in GRID_LAYERS}
    total = sum(conductance.values())
    parts = [(layer, width, g / total) for layer, g in conductance.items()]
    ring(network, "grid", r, 1.0 / total, drop_points + feeds, parts)
    stack = sum(need(layers, via, "cut") for via in DROP_VIAS)
    for s in drop_points:
        network.resistor(f"m1:{round(s, 4)}", f"grid:{round(s, 4)}", stack, [(via, 1, 1.0) for via in DROP_VIAS])
    if net == "VDDM":
        network.fixed[f"grid:{round(feeds[0], 4)}"] = 0.0
    else:
        spoke = FEEDS[net]["length"] * need(layers, "TopMetal1", "rsh") / SPOKE_WIDTH
        spoke += sum(need(layers, via, "cut") / count for via, count in FEEDS[net]["cuts"].items())
        parts = [("TopMetal1", SPOKE_WIDTH, 1.0)] + [(via, count, 1.0) for via, count in FEEDS[net]["cuts"].items()]
        for i, s in enumerate(feeds):
            network.resistor(f"grid:{round(s, 4)}", f"outer{i}", spoke, parts)
            network.fixed[f"outer{i}"] = 0.0
    for s in sites:
        network.sinks[f"m1:{round(s, 4)}"] = load_ma / len(sites)
    return network, sites


def spread(values):
    return max(values) - min(values)


def worst(figures):
    """The largest figure and its name, whatever their order"""
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def density(network, layers):
    """Worst current over the layer's limit: mA/um for a wire, mA a cut for a via"""
    figures = {}
    for ma, parts in network.currents:
        for layer, width, share in parts:
            value = ma * share / width
            ratio = value / need(layers, layer, "jmax")
            if ratio > figures.get(layer, (0, 0))[1]:
                figures[layer] = (value, ratio)
    return figures


def evaluate(layers, build):
    """Site voltages of each net, the gradients and the current densities"""
    voltages = {}
    densities = {}
    for net, load in LOADS.items():
        network, sites = build(net, layers, load)
        solved = network.solve()
        voltages[net] = np.array([solved[f"m1:{round(s, 4)}"] for s in sites])
        for layer, figure in density(network, layers).items():
            if figure[1] > densities.get(layer, (0, 0))[1]:
                densities[layer] = figure
    gradients = {f"{net} rail": spread(v) for net, v in voltages.items()}
    gradients["VDDM to VSS"] = spread(voltages["VDDM"] - voltages["VSS"])
    gradients["VDD to VSS"] = spread(voltages["VDD"] - voltages["VSS"])
    return gradients, densities


def report(label, gradients, densities):
    for name, mv in gradients.items():
        log(f"{label}: {name} spread over the sites {mv:.3f} mV")
    name, mv = worst(gradients)
    log(f"{label}: worst gradient {mv:.3f} mV ({name}), budget {BUDGET_MV} mV")
    for layer, (value, ratio) in densities.items():
        unit = "mA a cut" if "Via" in layer else "mA/um"
        log(f"{label}: {layer} carries at most {value:.3f} {unit}, {ratio:.2f} of its limit")
    layer, (value, ratio) = max(densities.items(), key=lambda item: item[1][1])
    log(f"{label}: worst current density on {layer}, {ratio:.2f} of the limit")
    return mv, ratio


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lef", help="technology LEF with RPERSQ, RESISTANCE and DCCURRENTDENSITY")
    options = parser.parse_args(argv)
    path = options.lef or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", LEF)
    if not Path(path).is_file():
        log(f"no technology LEF at {path}")
        return 1
    log(f"reading layers from {path}")
    try:
        layers = read_lef(path)
        log(f"currents at ff_cold: VDDM {HEADER_MA:.3f} mA, VDD {BUFFER_MA:.3f} mA, VSS {HEADER_MA + BUFFER_MA:.3f} mA")
        before = report("core rings alone", *evaluate(layers, before_grid))
        after = report("with the grid", *evaluate(layers, with_grid))
    except (ValueError, np.linalg.LinAlgError) as error:
        log(f"failed: {error}")
        return 1
    gradient_mv = after[0]
    log(f"gradient_before_mv = {before[0]:.3f}")
    log(f"gradient_mv = {gradient_mv:.3f}")
    log(f"density_before_ratio = {before[1]:.3f}")
    log(f"density_ratio = {after[1]:.3f}")
    return 0 if gradient_mv <= BUDGET_MV and after[1] <= 1.0 else 2


if __name__ == "__main__":
    sys.exit(main())
