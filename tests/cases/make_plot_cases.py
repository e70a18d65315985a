#!/usr/bin/env python3
"""Writes the small run folder that the plot tests read (generated; rerun to remake it)."""

import json
from pathlib import Path

HERE = Path(__file__).parent
RUN = HERE / "plots_run"
CORNERS = {"tt": (27, 1.2), "ss_hot": (125, 1.08), "ss_cold": (-40, 1.08), "ff_cold": (-40, 1.32)}

# A model with no header drop, so its frequency is the mesh law at VDD
PARAMS = {"GAIN_M3": 2.0e9, "GAIN_M5": 1.9e9, "ALPHA": 2.0, "THRESHOLD": 0.2, "THRESHOLD_TEMP": -1e-3,
          "MOBILITY_EXPONENT": 1.0, "FIT_TEMP": 27, "HEADER_SIEMENS": 0.2, "HEADER_ON": 0.3, "SWITCHED_FARADS": 0.0,
          "DUTY_M3": 0.5, "DUTY_M5": 0.5, "DELAY_S_M3": 1e-10, "DELAY_S_M5": 1e-10, "DELAY_H_M3": 1.5e-10,
          "DELAY_H_M5": 1.5e-10}

# Mesh -10%/100 K and ring -3%/100 K at tt and 1.2 V, so they differ by 7 points
TRACK_POINTS = """process,vdd_v,temp_c,mesh_ghz,ring_ghz
tt,1.2000,-40,0.88,0.52
tt,1.2000,27,0.8,0.5
tt,1.2000,125,0.748,0.49525
tt,1.0800,27,0.656,0.401
tt,1.3200,27,0.944,0.599
ss,1.2000,27,0.6,0.4
ff,1.2000,27,0.819,0.5908
"""
TRACK_FIGURES = """tc_mesh_pct = -10.000
vc_mesh_pct = 15.000
fs_mesh_pct = 36.500
tc_ring_pct = -3.000
vc_ring_pct = 16.500
fs_ring_pct = 47.700
track_temp_pct = 7.000
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path.relative_to(HERE)}")


def header(corner):
    celsius, vdd = CORNERS[corner]
    return f"* {corner}\n.option seed=1 method=gear\n.temp {celsius}\n.param vdd={vdd}\n"


def law(mode, vdd, celsius):
    """The mesh law written out by hand: gain, mobility over temperature, alpha-power overdrive."""
    threshold = PARAMS["THRESHOLD"] + PARAMS["THRESHOLD_TEMP"] * (celsius - PARAMS["FIT_TEMP"])
    mobility = (PARAMS["FIT_TEMP"] + 273.15) / (celsius + 273.15)
    return PARAMS[f"GAIN_{mode.upper()}"] * mobility * (vdd - threshold) ** 2 / vdd


def phase(mode, corner, seed):
    """Step errors of 1 to 2.2 deg, with the worst of m3 at tt sample 1 and of m5 at ff_cold sample 12."""
    if mode == "m3" and corner == "tt" and seed == 1:
        return 3.9
    if mode == "m5" and corner == "ff_cold" and seed == 12:
        return 3.8
    return 1.0 + 0.1 * seed + 0.01 * list(CORNERS).index(corner)


def main():
    write(RUN / "report.json", json.dumps({"name": "frecon", "verdict": "FAIL"}) + "\n")
    write(RUN / "netlists" / "con_core.spice", "* con_core, extracted\n.subckt con_core t0 t1 VDD VSS\n"
          "X0 t1 t0 VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")

    # Phase samples, with one other row in between
    lines = ["row,where,value,unit,netlist", "freq_m3,tt,1.5,GHz,schematic"]
    for mode in ("m3", "m5"):
        lines += [f"phase_{mode},{corner} sample {seed},{phase(mode, corner, seed):.4g},deg,schematic"
                  for corner in CORNERS for seed in range(1, 13)]
    write(RUN / "spec" / "values.csv", "\n".join(lines) + "\n")

    # Supply current at tt
    write(RUN / "spec" / "supply" / "tt" / "header.spice", header("tt"))
    write(RUN / "spec" / "supply" / "tt" / "command.log", "supply: m3 at 1.0 GHz draws 1.6 mA\nidd_mesh_ma = 1.0\n"
          "idd_buffers_ma = 0.4\nidd_prescaler_ma = 0.2\nf_ghz = 1.0\nidd_ma = 1.6\n")

    # Start from enable at ss_hot, each tap at its own level and the columns in reverse order
    folder = RUN / "spec" / "startup" / "ss_hot"
    write(folder / "header.spice", header("ss_hot"))
    write(folder / "command.log", "startup: enable_m3: settle 3.00 ns, wound True, header drop 4.0 mV\n"
          "startup: enable_m5: settle 5.25 ns, wound True, header drop 4.0 mV\nsettle_ns = 5.25\n")
    rows = [" time " + " ".join(f"v(xfix.xdut.t{k})" for k in reversed(range(12)))]
    rows += [f"{n * 1e-10:.4e} " + " ".join(f"{0.05 * k:.3f}" for k in reversed(range(12))) for n in range(161)]
    write(folder / "enable_m5.dat", "\n".join(rows) + "\n")

    # Model runs of the four corners
    for corner, (celsius, vdd) in CORNERS.items():
        folder = RUN / "spec" / "model" / corner
        write(folder / "header.spice", header(corner))
        params = [f"localparam real {name} = {value:.9g};" for name, value in PARAMS.items()]
        write(folder / "frecon_params.svh", f"// frecon model parameters at {corner}, a test case\n\n" + "\n".join(params) + "\n")
        lines = [f"model: {corner}"]
        for mode in ("m3", "m5"):
            for factor, scale in (("95", 0.95), ("100", 1.0), ("105", 1.05)):
                model = law(mode, vdd * scale, celsius) / 1e9
                lines += [f"tran_{mode}_{factor}_ghz = {model * 1.01:.5f}", f"model_{mode}_{factor}_ghz = {model:.5f}"]
        write(folder / "command.log", "\n".join(lines) + "\n")

    # Mesh and ring over temperature, supply and process, with the coefficients the bench would print
    folder = RUN / "spec" / "track" / "tt"
    write(folder / "track.csv", TRACK_POINTS)
    write(folder / "command.log", "track: 7 points\n" + TRACK_FIGURES)
    write(folder / "cells.spice", "* frecon_analog, extracted by Magic\n.subckt frecon_analog en VDD VSS\n"
          "X0 VDD en VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")

    # Broken inputs, each of which a reader must refuse
    good = (RUN / "spec" / "values.csv").read_text()
    write(HERE / "plots_values_garbled.csv", good.replace("phase_m3,ss_hot sample 3,1.31,", "phase_m3,ss_hot sample 3,1.3.1,"))
    write(HERE / "plots_values_short.csv", good.replace("phase_m5,ss_cold sample 7,1.72,deg,schematic\n", ""))
    write(HERE / "plots_values_twice.csv", good.replace("phase_m5,ss_cold sample 7,1.72,", "phase_m5,ss_cold sample 8,1.72,"))
    write(HERE / "plots_post_missing.log", "idd_mesh_ma = 1.0\nidd_prescaler_ma = 0.2\nidd_ma = 1.6\n")
    write(HERE / "plots_post_garbled.log", "idd_mesh_ma = 1.0\nidd_buffers_ma = nan\nidd_prescaler_ma = 0.2\nidd_ma = 1.6\n")
    write(HERE / "plots_post_sum.log", "idd_mesh_ma = 1.0\nidd_buffers_ma = 0.4\nidd_prescaler_ma = 0.2\nidd_ma = 1.8\n")
    svh = (RUN / "spec" / "model" / "tt" / "frecon_params.svh").read_text()
    write(HERE / "plots_params_missing.svh", svh.replace("localparam real ALPHA = 2;\n", ""))
    write(HERE / "plots_settle_nan.log", "startup: enable_m5: settle nan ns, wound False, header drop 4.0 mV\n")
    dat = (RUN / "spec" / "startup" / "ss_hot" / "enable_m5.dat").read_text()
    write(HERE / "plots_enable_no_t5.dat", dat.replace("v(xfix.xdut.t5)", "v(xfix.xdut.n5)"))
    write(HERE / "plots_track_printed.log", TRACK_FIGURES.replace("tc_ring_pct = -3.000", "tc_ring_pct = -3.010"))
    write(HERE / "plots_core_schematic.spice", "* con_core\n.subckt con_core t0 t1 VDD VSS\nxmesh t0 t1 VDD VSS con_mesh\n.ends\n")


if __name__ == "__main__":
    main()
