#!/usr/bin/env python3
"""Real-number model of the header and mesh, fitted and compared"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import simulate
from meas import mesh, prescaler
from meas import model_fit as fit
from meas.wave import WaveError, read_wrdata, signal

# Supplies as fractions of the corner's own. The fit sees the outer two only.
SUPPLIES = {"low": 0.95, "mid": 1.0, "high": 1.05}
FIT = ("low", "high")

# Windows of each run: m3 from enable, then m5 after the mode change. A run whose
# windows hold too few periods is run once more with windows twice as long.
M3_START = 6.5e-9
WINDOW = 6e-9
M5_SETTLE = 3e-9

# Header loads of its DC run, light enough that a header in triode stays linear
HEADER_LOADS = (0.0, 100e-6)

# Ring and chord inverters: the threshold and temperature terms come from their devices
RING_LENGTH = "0.22u"
DEVICE_VDS = 0.05
TEMPERATURE_STEP = 20.0

TAPS = [f"t{k}" for k in range(12)]
PRESCALER = ["s0", "s1", "h0", "h1"]

TRANSIENT = """
.include "{root}/benches/fixture.spice"
vdd vdd 0 pwl(0 0 0.5n {vdd})
ven en_src 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_src en 200
vmode mode_src 0 pwl(0 0 {m5} 0 {m5_edge} {vdd})
rmode mode_src mode_in 200
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk clk_src clk 50
{fixture}
.tran 10p {stop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
run
wrdata {name}.dat {vectors}
.endc
"""

HEADER = """
.option reltol=1e-6 vntol=1e-9 abstol=1e-15
vdd vdd 0 {vdd}
ven en 0 {vdd}
xhdr en vdd vddm 0 hdr
iload vddm 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc iload {light} {heavy} {step}
wrdata {name}.dat v(vddm)
.endc
"""

DEVICES = """
.option reltol=1e-6 abstol=1e-15
vdn dn 0 {vds}
vgn gn 0 0
xn dn gn 0 0 sg13_lv_nmos w={wn} l={length} ng=1 {junction_n}
vdp dp 0 {vds_p}
vgp gp 0 0
xp dp gp 0 0 sg13_lv_pmos w={wp} l={length} ng=1 {junction_p}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgn 0 {vdd} 5m
wrdata {name}_n.dat i(vdn)
dc vgp 0 {vdd_p} -5m
wrdata {name}_p.dat i(vdp)
.endc
"""


def ring_devices(text):
    """Widths of the widest NMOS and PMOS at the ring's length in a netlist."""
    widths = {"n": [], "p": []}
    for kind, width, length in re.findall(r"(?i)sg13_lv_([np])mos\b[^\n]*?\bw=([\d.]+u)\s+l=([\d.]+u)", text):
        if length == RING_LENGTH:
            widths[kind.lower()].append(width)
    if not widths["n"] or not widths["p"]:
        raise simulate.SimulationError(f"the netlist holds no NMOS and PMOS at L {RING_LENGTH}")
    return {kind: max(found, key=lambda word: float(word[:-1])) for kind, found in widths.items()}


def junction(width):
    """Drain and source areas of a one-finger device with 0.29 um diffusion."""
    w = float(width[:-1])
    return f"ad={w * 0.29:.4g}p as={w * 0.29:.4g}p pd={2 * (w + 0.29):.4g}u ps={2 * (w + 0.29):.4g}u"


def at_temperature(header, celsius):
    """The corner's header at another temperature."""
    text, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {celsius:g}", header)
    if count != 1:
        raise simulate.SimulationError(f"the header sets the temperature {count} times, not once")
    return text


def windows(stretch):
    """The m3 window, the mode change and the m5 window of a run."""
    m5_at = M3_START + stretch * WINDOW
    return (M3_START, m5_at), m5_at, (m5_at + M5_SETTLE, m5_at + M5_SETTLE + stretch * WINDOW)


def transient(where, name, vdd):
    """Measure both modes of the macro at one supply, with longer windows if the mesh is slow."""
    try:
        return measure(where, name, vdd, 1)
    except WaveError as error:
        print(f"model: {name}: {error}; running again with windows twice as long")
        return measure(where, name, vdd, 2)


def measure(where, name, vdd, stretch):
    """Measure both modes of the macro at one supply."""
    m3_window, m5_at, m5_window = windows(stretch)
    nets = {name: simulate.net(where, name) for name in TAPS + PRESCALER + ["vddm"]}
    header = [f"@n.{path}[ids]" for path in simulate.switch_devices(where, "xhdr", "hdr", "vddm")]
    vectors = " ".join([f"v({path})" for path in nets.values()] + header)
    body = TRANSIENT.format(root=simulate.ROOT, fixture=simulate.FIXTURE, vdd=f"{vdd:.6g}", m5=m5_at, m5_edge=m5_at + 50e-12,
                            stop=m5_window[1], vectors=vectors, name=name)
    print(f"model: {name}: macro at {vdd:.4f} V, m3 then m5 from {m5_at * 1e9:.1f} ns")
    simulate.run(simulate.deck(where, name, body))
    time, data = read_wrdata(where["dir"] / f"{name}.dat")
    taps = [signal(data, nets[tap]) for tap in TAPS]
    level = vdd / 2
    found = {}
    for mode, (start, stop) in (("m3", m3_window), ("m5", m5_window)):
        first, last, freq = mesh.whole_periods(time, taps[0], level, start, stop)
        lags = mesh.relative(mesh.tap_lags(time, taps, level, start, stop))
        t6_rise = mesh.crossings(time, taps[6], level, "rise", start, stop)
        t6_fall = mesh.crossings(time, taps[6], level, "fall", start, stop)
        s_changes = prescaler.changes(time, [signal(data, nets["s0"]), signal(data, nets["s1"])], level, start, stop)
        h_changes = prescaler.changes(time, [signal(data, nets["h0"]), signal(data, nets["h1"])], level, start, stop)
        found[mode] = {
            "freq": freq,
            "vddm": fit.average(time, signal(data, nets["vddm"]), first, last),
            "current": sum(abs(fit.average(time, data[probe.lower()], first, last)) for probe in header),
            "lags": lags,
            "duty": sum(fit.duty(time, tap, level, start, stop) for tap in taps) / len(taps),
            "delay_s": fit.delays(s_changes, t6_rise),
            "delay_h": fit.delays(h_changes, t6_fall),
        }
        print(f"model: {name}: {mode} {freq / 1e9:.5f} GHz, VDDM {found[mode]['vddm']:.5f} V, "
              f"header {found[mode]['current'] * 1e3:.4f} mA, duty {found[mode]['duty'] * 100:.2f}%, "
              f"s {found[mode]['delay_s'] * 1e12:.1f} ps after t6, s_half {found[mode]['delay_h'] * 1e12:.1f} ps after t6 falls")
    return found


def header_resistance(where, vdd, name):
    """On-resistance of the header block at light load."""
    step = (HEADER_LOADS[1] - HEADER_LOADS[0]) / 4
    body = HEADER.format(vdd=f"{vdd:.6g}", light=HEADER_LOADS[0], heavy=HEADER_LOADS[1], step=step, name=name)
    simulate.run(simulate.deck(where, name, body))
    names, columns = fit.read_sweep(where["dir"] / f"{name}.dat")
    sweep, vddm = columns[names[0]], columns[names[1]]
    resistance = fit.header_resistance([sweep[0], sweep[-1]], [vddm[0], vddm[-1]])
    print(f"model: header block at {vdd:.4f} V: VDDM {vddm[0]:.6f} V unloaded, {vddm[-1]:.6f} V at "
          f"{sweep[-1] * 1e6:.0f} uA, {resistance:.3f} ohm")
    return resistance


def device_terms(where, vdd, celsius):
    """Threshold of the ring devices at the corner, and how it and the mobility follow temperature."""
    widths = ring_devices(Path(where["netlist"]).read_text())
    other = celsius + TEMPERATURE_STEP if celsius + TEMPERATURE_STEP <= 125 else celsius - TEMPERATURE_STEP
    thresholds, peaks = [], []
    for tag, temperature in (("device_fit", celsius), ("device_other", other)):
        body = DEVICES.format(vds=DEVICE_VDS, vds_p=-DEVICE_VDS, vdd=f"{vdd:.6g}", vdd_p=f"{-vdd:.6g}",
                              wn=widths["n"], wp=widths["p"], length=RING_LENGTH, name=tag,
                              junction_n=junction(widths["n"]), junction_p=junction(widths["p"]))
        simulate.run(simulate.deck(where, tag, body, at_temperature(simulate.header_text(where), temperature)))
        found = []
        for kind in ("n", "p"):
            names, columns = fit.read_sweep(where["dir"] / f"{tag}_{kind}.dat")
            found.append(fit.threshold(columns[names[0]], columns[names[1]], DEVICE_VDS))
        thresholds.append(sum(vt for vt, _ in found) / 2)
        peaks.append(sum(peak for _, peak in found))
        print(f"model: ring devices {widths['n']}/{widths['p']} at L {RING_LENGTH}, {temperature:g} C: "
              f"threshold NMOS {found[0][0]:.4f} V, PMOS {found[1][0]:.4f} V")
    slope, exponent = fit.temperature_terms(thresholds, peaks, (celsius, other))
    return thresholds[0], slope, exponent


def run_model(where, params, supplies, celsius):
    """Write the parameters, build the model and run it at the three supplies."""
    include = where["dir"] / "frecon_params.svh"
    include.write_text(fit.params_text(params, f"frecon model parameters at {where['corner']}, written by benches/model.py"))
    image = where["dir"] / "model.vvp"
    sources = [simulate.ROOT / "model" / name for name in ("frecon_model.sv", "frecon_taps.sv", "frecon_model_tb.sv")]
    build = subprocess.run(["iverilog", "-g2012", f'-DFRECON_PARAMS="{include}"', "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise simulate.SimulationError(f"iverilog failed: {build.stderr.strip()}")
    plusargs = [f"+vdd_low={supplies['low']:.6f}", f"+vdd={supplies['mid']:.6f}", f"+vdd_high={supplies['high']:.6f}",
                f"+temp={celsius:g}"]
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=600)
    (where["dir"] / "model_run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise simulate.SimulationError(f"the model run failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return fit.read_model_runs(done.stdout, list(supplies.values())), fit.read_model_lags(done.stdout)


def main():
    where = simulate.corner()
    os.environ["OMP_NUM_THREADS"] = "1"
    celsius = float(where["temp"])
    supplies = {name: where["vdd"] * factor for name, factor in SUPPLIES.items()}

    # Run the macro at the three supplies
    runs = {name: transient(where, f"model_{name}", vdd) for name, vdd in supplies.items()}

    # Measure the header at the outer supplies and the ring devices as blocks
    resistances = [header_resistance(where, supplies[name], f"header_{name}") for name in FIT]
    siemens, turn_on = fit.header_law([supplies[name] for name in FIT], resistances)
    vt, vt_slope, exponent = device_terms(where, where["vdd"], celsius)

    # Fit the mesh law and the switched capacitance to the outer supplies only
    # The mesh law has 3 parameters (alpha and a gain per mode) against 4 points, and
    # the switched capacitance 1 against 4. The header law (2 parameters from 2 DC
    # runs), the threshold and the temperature terms come from block runs of their own.
    # The corner's own supply is never shown to the fit.
    points = [(mode, runs[name][mode]["vddm"], runs[name][mode]["freq"]) for name in FIT for mode in fit.MODES]
    alpha, gains, residual = fit.fit_mesh(points, vt)
    farads = fit.fit_switched([(runs[name][mode]["vddm"], runs[name][mode]["freq"], runs[name][mode]["current"])
                               for name in FIT for mode in fit.MODES])
    params = {"gain_m3": gains["m3"], "gain_m5": gains["m5"], "alpha": alpha, "threshold": vt,
              "threshold_temp": vt_slope, "mobility_exponent": exponent, "fit_temp": celsius,
              "header_siemens": siemens, "header_on": turn_on, "switched_farads": farads}
    for mode in fit.MODES:
        params[f"duty_{mode}"] = sum(runs[name][mode]["duty"] for name in FIT) / len(FIT)
        params[f"delay_s_{mode}"] = sum(runs[name][mode]["delay_s"] for name in FIT) / len(FIT)
        params[f"delay_h_{mode}"] = sum(runs[name][mode]["delay_h"] for name in FIT) / len(FIT)
        params[f"lags_{mode}"] = [fit.circular_mean([runs[name][mode]["lags"][k] for name in FIT]) for k in range(12)]
    print(f"model: fit: alpha {alpha:.4f}, threshold {vt:.4f} V ({vt_slope * 1e3:.3f} mV/K), mobility exponent "
          f"{exponent:.3f}, header {fit.header_ohms(params, where['vdd']):.3f} ohm at {where['vdd']:.4f} V, switched {farads * 1e12:.4f} pF, worst residual {residual * 100:.4f}%")

    # Run the model and compare it with the transistors
    model, model_lags = run_model(where, params, supplies, celsius)
    for mode in fit.MODES:
        for name, vdd in supplies.items():
            transistor = runs[name][mode]["freq"]
            print(f"model: {mode} at {vdd:.4f} V: transistors {transistor / 1e9:.5f} GHz, model "
                  f"{model[(mode, vdd)][1] / 1e9:.5f} GHz, VDDM {runs[name][mode]['vddm']:.5f} against "
                  f"{model[(mode, vdd)][0]:.5f} V")
            percent = round(SUPPLIES[name] * 100)
            print(f"tran_{mode}_{percent}_ghz = {transistor / 1e9:.5f}")
            print(f"model_{mode}_{percent}_ghz = {model[(mode, vdd)][1] / 1e9:.5f}")
    print(f"alpha = {alpha:.4f}")
    print(f"threshold_v = {vt:.4f}")
    print(f"header_ohm = {fit.header_ohms(params, where['vdd']):.4f}")
    print(f"switched_pf = {farads * 1e12:.4f}")
    print(f"fit_residual_pct = {residual * 100:.4f}")
    for mode in fit.MODES:
        print(f"lag_err_{mode}_deg = {fit.lag_error(model_lags[mode], runs['mid'][mode]['lags']):.4f}")
    for mode in fit.MODES:
        error = fit.error_pct(model[(mode, supplies["mid"])][1], runs["mid"][mode]["freq"])
        print(f"err_{mode}_pct = {error:.4f}")


if __name__ == "__main__":
    main()
