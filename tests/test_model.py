"""Tests of the model's measurements, fit and Icarus run"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench
from benches import simulate
from meas import mesh, prescaler
from meas import model_fit as fit
from meas.wave import WaveError, read_wrdata, signal

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

# Parameters of a known mesh, as the cases and the synthetic points use them
KNOWN = {"gain_m3": 2.1e9, "gain_m5": 2.0e9, "alpha": 1.3, "threshold": 0.4, "threshold_temp": -0.8e-3,
         "mobility_exponent": 1.4, "fit_temp": 27.0, "header_siemens": 1 / (6.0 * 0.85), "header_on": 0.35, "switched_farads": 0.9e-12,
         "duty_m3": 0.48, "duty_m5": 0.47, "delay_s_m3": 120e-12, "delay_s_m5": 125e-12,
         "delay_h_m3": 170e-12, "delay_h_m5": 175e-12,
         "lags_m3": [(210 * k) % 360 for k in range(12)], "lags_m5": [(210 * k) % 360 for k in range(12)]}


def law(mode, vddm, params=KNOWN):
    return params[f"gain_{mode}"] * (vddm - params["threshold"]) ** params["alpha"] / vddm


def points(supplies=(1.14, 1.26)):
    return [(mode, vddm, law(mode, vddm)) for vddm in supplies for mode in fit.MODES]


# Prescaler delays and duty

def prescaler_case():
    time, vectors = read_wrdata(CASES / "model_prescaler.dat")
    level = 0.6
    t0_rise = mesh.crossings(time, signal(vectors, "t0"), level, "rise")
    t6_rise = mesh.crossings(time, signal(vectors, "t6"), level, "rise")
    s_changes = prescaler.changes(time, [signal(vectors, "s0"), signal(vectors, "s1")], level, 0, time[-1])
    h_changes = prescaler.changes(time, [signal(vectors, "h0"), signal(vectors, "h1")], level, 0, time[-1])
    return time, vectors, t0_rise, t6_rise, s_changes, h_changes


def test_prescaler_delays_of_known_steps():
    print("s 120 ps after t6 rises, s_half 170 ps after t0 rises, edges crossing mid-rail 5 ps in")
    _, _, t0_rise, t6_rise, s_changes, h_changes = prescaler_case()
    assert fit.delays(s_changes, t6_rise) == pytest.approx(115e-12, abs=2e-12)
    assert fit.delays(h_changes, t0_rise) == pytest.approx(165e-12, abs=2e-12)


def test_s_half_delay_after_t6_falls():
    print("s_half 170 ps after t0 rises, which is 215 ps after t6 falls at 45% duty")
    time, vectors, *_ = prescaler_case()
    t6_fall = mesh.crossings(time, signal(vectors, "t6"), 0.6, "fall")
    h_changes = prescaler.changes(time, [signal(vectors, "h0"), signal(vectors, "h1")], 0.6, 0, time[-1])
    assert fit.delays(h_changes, t6_fall) == pytest.approx(215e-12, abs=2.5e-12)


def test_prescaler_delays_against_the_wrong_edge_differ_by_half_a_period():
    print("s timed from t0 in place of t6")
    _, _, t0_rise, _, s_changes, _ = prescaler_case()
    assert fit.delays(s_changes, t0_rise) == pytest.approx(615e-12, abs=2e-12)


def test_duty_of_a_known_tap():
    print("duty of a 45% tap")
    time, vectors, *_ = prescaler_case()
    assert fit.duty(time, signal(vectors, "t0"), 0.6, 0, time[-1]) == pytest.approx(0.45, abs=0.002)
    inverted = 1.2 - signal(vectors, "t0")
    assert fit.duty(time, inverted, 0.6, 0, time[-1]) == pytest.approx(0.55, abs=0.002)


def test_delays_with_no_edge_before_fail():
    print("changes that precede every edge")
    with pytest.raises(WaveError):
        fit.delays(np.array([1e-9, 2e-9]), np.array([5e-9, 6e-9]))


def test_duty_of_a_flat_signal_fails():
    print("duty of a flat signal")
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(WaveError):
        fit.duty(time, np.full_like(time, 1.2), 0.6, 0, time[-1])


def test_average_of_a_known_ramp():
    print("mean of a ramp from 0 to 1 V over its second half")
    time = np.linspace(0, 1e-9, 101)
    assert fit.average(time, time * 1e9, 0.5e-9, 1e-9) == pytest.approx(0.75, rel=1e-9)


def test_circular_mean_across_zero():
    print("mean of 350 and 10 deg")
    assert fit.circular_mean([350.0, 10.0]) == pytest.approx(0.0, abs=1e-9) or \
        fit.circular_mean([350.0, 10.0]) == pytest.approx(360.0, abs=1e-9)
    assert fit.circular_mean([100.0, 120.0]) == pytest.approx(110.0, abs=1e-9)


# Header and devices

def test_header_resistance_of_a_known_sweep():
    print("6 ohm header")
    names, columns = fit.read_sweep(CASES / "model_header.dat")
    sweep, vddm = columns[names[0]], columns[names[1]]
    assert fit.header_resistance([sweep[0], sweep[-1]], [vddm[0], vddm[-1]]) == pytest.approx(6.0, rel=1e-4)


def test_header_law_of_known_resistances():
    print("6 ohm at 1.2 V, turning on at 0.35 V, from 1.14 and 1.26 V in both orders")
    resistances = [1 / (0.196 * (vdd - 0.35)) for vdd in (1.14, 1.26)]
    gain, turn_on = fit.header_law((1.14, 1.26), resistances)
    assert gain == pytest.approx(0.196, rel=1e-9)
    assert turn_on == pytest.approx(0.35, rel=1e-9)
    assert fit.header_law((1.26, 1.14), resistances[::-1]) == pytest.approx((gain, turn_on), rel=1e-9)
    assert fit.header_ohms({"header_siemens": gain, "header_on": turn_on}, 1.2) == pytest.approx(1 / (0.196 * 0.85))


def test_header_that_weakens_with_supply_fails():
    with pytest.raises(fit.FitError):
        fit.header_law((1.14, 1.26), (5.0, 6.0))
    with pytest.raises(fit.FitError):
        fit.header_ohms({"header_siemens": 0.2, "header_on": 0.35}, 0.3)


def test_header_with_rising_vddm_fails():
    print("VDDM that rises with the load")
    with pytest.raises(fit.FitError):
        fit.header_resistance([0, 1e-4], [1.2, 1.2006])


def test_garbled_and_missing_sweeps_fail():
    print("garbled and missing DC sweeps")
    with pytest.raises(WaveError):
        fit.read_sweep(CASES / "model_header_garbled.dat")
    with pytest.raises(WaveError):
        fit.read_sweep(CASES / "model_header_missing.dat")


@pytest.mark.parametrize("name, vt", [("model_device_n.dat", 0.42), ("model_device_p.dat", 0.37)])
def test_threshold_of_known_devices(name, vt):
    print(f"threshold of {name}, {vt} V")
    names, columns = fit.read_sweep(CASES / name)
    found, peak = fit.threshold(columns[names[0]], columns[names[1]], 0.05)
    assert found == pytest.approx(vt, abs=2e-3)
    assert peak == pytest.approx(2e-3 * 0.05, rel=0.02)


def test_threshold_of_a_device_that_never_turns_on_fails():
    print("a device that stays off")
    gate = np.linspace(0, 1.2, 100)
    with pytest.raises(fit.FitError):
        fit.threshold(gate, np.exp(gate * 20) * 1e-15, 0.05)


def test_temperature_terms_of_known_values():
    print("threshold -0.8 mV/K and mobility exponent 1.4 between 27 and 47 C")
    ratio = ((47 + 273.15) / (27 + 273.15)) ** -1.4
    slope, exponent = fit.temperature_terms([0.40, 0.40 - 0.016], [1e-4, 1e-4 * ratio], (27.0, 47.0))
    assert slope == pytest.approx(-0.8e-3, rel=1e-9)
    assert exponent == pytest.approx(1.4, rel=1e-9)
    slope, exponent = fit.temperature_terms([0.40 - 0.016, 0.40], [1e-4 * ratio, 1e-4], (47.0, 27.0))
    assert slope == pytest.approx(-0.8e-3, rel=1e-9)
    assert exponent == pytest.approx(1.4, rel=1e-9)


def test_temperature_terms_at_one_temperature_fail():
    with pytest.raises(fit.FitError):
        fit.temperature_terms([0.4, 0.39], [1e-4, 0.9e-4], (27.0, 27.0))


# Mesh fit

def test_fit_recovers_a_known_law():
    print("alpha 1.3, gains 2.1 and 2.0 GHz from four points")
    alpha, gains, residual = fit.fit_mesh(points(), KNOWN["threshold"])
    assert alpha == pytest.approx(1.3, rel=1e-9)
    assert gains["m3"] == pytest.approx(2.1e9, rel=1e-9)
    assert gains["m5"] == pytest.approx(2.0e9, rel=1e-9)
    assert residual < 1e-9


def test_fit_keeps_each_mode_to_its_own_gain():
    print("points given m5 first, then m3")
    alpha, gains, _ = fit.fit_mesh(list(reversed(points())), KNOWN["threshold"])
    assert gains["m3"] > gains["m5"]
    assert gains["m3"] / gains["m5"] == pytest.approx(1.05, rel=1e-9)


def test_fit_shows_a_point_off_the_law():
    print("one point 2% high leaves a residual")
    moved = points()
    mode, vddm, freq = moved[0]
    moved[0] = (mode, vddm, freq * 1.02)
    _, _, residual = fit.fit_mesh(moved, KNOWN["threshold"])
    assert 0.004 < residual < 0.02


def test_fit_needs_more_points_than_parameters():
    with pytest.raises(fit.FitError):
        fit.fit_mesh(points()[:3], KNOWN["threshold"])


def test_fit_needs_both_modes_and_two_supplies():
    with pytest.raises(fit.FitError):
        fit.fit_mesh([point for point in points((1.14, 1.2, 1.26)) if point[0] == "m3"], KNOWN["threshold"])
    with pytest.raises(fit.FitError):
        fit.fit_mesh(points((1.2, 1.2)), KNOWN["threshold"])


def test_fit_below_threshold_fails():
    with pytest.raises(fit.FitError):
        fit.fit_mesh(points((0.35, 1.2)), KNOWN["threshold"])


def test_switched_capacitance_of_known_points():
    print("0.9 pF switched")
    data = [(vddm, law("m3", vddm), 0.9e-12 * vddm * law("m3", vddm)) for vddm in (1.14, 1.2, 1.26)]
    assert fit.fit_switched(data) == pytest.approx(0.9e-12, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.fit_switched([(1.2, 1e9, -1e-3), (1.14, 0.9e9, 1e-3)])


# Model equations

def test_model_without_header_runs_at_the_supply():
    print("no header drop")
    params = dict(KNOWN, header_siemens=1e15)
    vddm, freq = fit.solve_vddm(params, "m3", 1.2, 27.0)
    assert vddm == pytest.approx(1.2, abs=1e-9)
    assert freq == pytest.approx(law("m3", 1.2), rel=1e-9)


def test_model_header_drop_meets_its_equation():
    print("VDDM = VDD - R C VDDM f")
    params = dict(KNOWN, header_siemens=1 / (100.0 * 0.85))
    vddm, freq = fit.solve_vddm(params, "m5", 1.2, 27.0)
    assert vddm + 100.0 * 0.9e-12 * vddm * freq == pytest.approx(1.2, abs=1e-9)
    assert 1.2 - vddm == pytest.approx(100.0 * 0.9e-12 * 1.2 * law("m5", 1.2), rel=0.2)


def test_model_slows_when_hot():
    print("threshold and mobility terms at 27 and 125 C")
    cold = fit.mesh_frequency(KNOWN, "m3", 1.2, 27.0)
    hot = fit.mesh_frequency(KNOWN, "m3", 1.2, 125.0)
    mobility = (398.15 / 300.15) ** -1.4
    overdrive = ((1.2 - 0.4 + 0.8e-3 * 98) / 0.8) ** 1.3
    assert hot / cold == pytest.approx(mobility * overdrive, rel=1e-9)


def test_error_is_a_magnitude_in_both_orders():
    print("1% high and 1% low")
    assert fit.error_pct(1.01e9, 1.0e9) == pytest.approx(1.0, rel=1e-9)
    assert fit.error_pct(0.99e9, 1.0e9) == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.error_pct(1e9, 0.0)
    with pytest.raises(fit.FitError):
        fit.error_pct(math.nan, 1e9)


def test_params_text_needs_every_parameter():
    print("a parameter left out")
    params = dict(KNOWN)
    del params["alpha"]
    with pytest.raises(fit.FitError):
        fit.params_text(params, "test")
    with pytest.raises(fit.FitError):
        fit.params_text(dict(KNOWN, lags_m5=[0.0] * 11), "test")


# Model runs

RUN = """model m3 vdd 1.140000 vddm 1.133318 freq_hz 1.179120141e+09 q_ratio 4.000000 order  ok
model m3 vdd 1.200000 vddm 1.192608 freq_hz 1.239676593e+09 q_ratio 4.000000 order  ok
model m3 vdd 1.260000 vddm 1.251881 freq_hz 1.297057237e+09 q_ratio 4.000000 order  ok
model m5 vdd 1.140000 vddm 1.133351 freq_hz 1.173259997e+09 q_ratio 4.000000 order  ok
model m5 vdd 1.200000 vddm 1.192644 freq_hz 1.233514084e+09 q_ratio 4.000000 order  ok
model m5 vdd 1.260000 vddm 1.251921 freq_hz 1.290612344e+09 q_ratio 4.000000 order  ok
"""


def test_model_output_is_read():
    found = fit.read_model_runs(RUN, [1.14, 1.2, 1.26])
    assert found[("m5", 1.2)] == (1.192644, 1.233514084e9)
    assert found[("m3", 1.26)][1] == pytest.approx(1.297057237e9)


def test_a_stopped_model_reads_as_zero():
    print("the model's mesh stopped at the low supply")
    text = RUN.replace("model m3 vdd 1.140000 vddm 1.133318 freq_hz 1.179120141e+09 q_ratio 4.000000 order  ok",
                       "model m3 vdd 1.140000 vddm 0.000000 freq_hz 0 q_ratio 0 order none")
    found = fit.read_model_runs(text, [1.14, 1.2, 1.26])
    assert found[("m3", 1.14)] == (0.0, 0.0)
    assert fit.error_pct(0.0, 1e9) == pytest.approx(100.0)


@pytest.mark.parametrize("broken", [
    RUN.replace("model m5 vdd 1.200000", "model m5 vdd 1.210000"),
    RUN.replace("q_ratio 4.000000 order  ok\nmodel m5", "q_ratio 3.000000 order  ok\nmodel m5"),
    RUN.replace("order  ok", "order bad", 1),
    RUN.replace("freq_hz 1.179120141e+09 q_ratio 4.000000 order  ok", "freq_hz 0 q_ratio 4.000000 order  ok"),
    "\n".join(RUN.splitlines()[:5]),
    RUN.replace("1.297057237e+09", "1.29x"),
])
def test_broken_model_output_fails(broken):
    print("model output with a wrong supply, division, tap order, a missing line or a garbled number")
    with pytest.raises(fit.FitError):
        found = fit.read_model_runs(broken, [1.14, 1.2, 1.26])
        # A garbled number does not match a model line, so its line reads as missing
        assert found


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_icarus_model_matches_its_equations(tmp_path):
    print("model in Icarus against the Python equations, 1.14 to 1.26 V")
    params = dict(KNOWN, header_siemens=1 / (60.0 * 0.85))
    include = tmp_path / "frecon_params.svh"
    include.write_text(fit.params_text(params, "test parameters"))
    sources = [str(ROOT / "model" / name) for name in ("frecon_model.sv", "frecon_taps.sv", "frecon_model_tb.sv")]
    subprocess.run(["iverilog", "-g2012", f'-DFRECON_PARAMS="{include}"', "-o", str(tmp_path / "m.vvp"), *sources],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "m.vvp"), "+vdd_low=1.14", "+vdd=1.2", "+vdd_high=1.26",
                           "+temp=27"], capture_output=True, text=True, check=True)
    found = fit.read_model_runs(done.stdout, [1.14, 1.2, 1.26])
    for (mode, vdd), (vddm, freq) in found.items():
        want_vddm, want_freq = fit.solve_vddm(params, mode, vdd, 27.0)
        print(f"  {mode} {vdd} V: {freq / 1e9:.6f} GHz, equations {want_freq / 1e9:.6f} GHz")
        assert freq == pytest.approx(want_freq, rel=1e-5)
        assert vddm == pytest.approx(want_vddm, abs=1e-5)
    assert found[("m3", 1.2)][1] > found[("m5", 1.2)][1]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_icarus_model_stops_below_its_threshold(tmp_path):
    print("model in Icarus with the threshold above the low supply")
    include = tmp_path / "frecon_params.svh"
    include.write_text(fit.params_text(dict(KNOWN, threshold=1.15), "test parameters"))
    sources = [str(ROOT / "model" / name) for name in ("frecon_model.sv", "frecon_taps.sv", "frecon_model_tb.sv")]
    subprocess.run(["iverilog", "-g2012", f'-DFRECON_PARAMS="{include}"', "-o", str(tmp_path / "m.vvp"), *sources],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "m.vvp"), "+vdd_low=1.14", "+vdd=1.2", "+vdd_high=1.26",
                           "+temp=27"], capture_output=True, text=True, check=True, timeout=60)
    found = fit.read_model_runs(done.stdout, [1.14, 1.2, 1.26])
    assert found[("m3", 1.14)][1] == 0.0
    assert found[("m5", 1.2)][1] > 0.0


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_icarus_model_needs_its_supplies(tmp_path):
    print("model run without its plusargs")
    include = tmp_path / "frecon_params.svh"
    include.write_text(fit.params_text(KNOWN, "test parameters"))
    sources = [str(ROOT / "model" / name) for name in ("frecon_model.sv", "frecon_taps.sv", "frecon_model_tb.sv")]
    subprocess.run(["iverilog", "-g2012", f'-DFRECON_PARAMS="{include}"', "-o", str(tmp_path / "m.vvp"), *sources],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "m.vvp"), "+vdd=1.2"], capture_output=True, text=True)
    with pytest.raises(fit.FitError):
        fit.read_model_runs(done.stdout, [1.14, 1.2, 1.26])


# Bench helpers

def test_ring_devices_are_the_widest_at_the_ring_length():
    print("widest NMOS and PMOS at L 0.22 um")
    text = """X1 a b c d sg13_lv_nmos ad=1p w=0.58u l=0.22u
X2 a b c d sg13_lv_nmos w=1.15u l=0.22u
X3 a b c d sg13_lv_nmos w=2.4u l=0.13u
X4 a b c d sg13_lv_pmos w=4.22u l=0.22u
X5 a b c d sg13_lv_pmos w=2.11u l=0.22u
"""
    assert bench.ring_devices(text) == {"n": "1.15u", "p": "4.22u"}
    with pytest.raises(simulate.SimulationError):
        bench.ring_devices(text.replace("l=0.22u", "l=0.13u"))


def test_temperature_is_swapped_once():
    header = "* tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n"
    assert ".temp 47\n" in bench.at_temperature(header, 47.0)
    with pytest.raises(simulate.SimulationError):
        bench.at_temperature(header.replace(".temp 27\n", ""), 47.0)


def test_model_lags_are_read_and_compared_across_zero():
    print("lags of both modes, one tap 359.5 deg against 0.5 deg")
    text = "lags m3 " + " ".join(f"{(210 * k) % 360:.4f}" for k in range(12)) + "\n"
    text += "lags m5 " + " ".join(f"{(210 * k) % 360 + 0.25:.4f}" for k in range(12)) + "\n"
    found = fit.read_model_lags(text)
    assert found["m5"][1] == pytest.approx(210.25)
    moved = list(found["m3"])
    moved[0] = 359.5
    assert fit.lag_error(moved, [lag + 0.5 for lag in found["m3"]]) == pytest.approx(1.0)
    assert fit.lag_error(found["m5"], found["m3"]) == pytest.approx(0.25)
    assert fit.lag_error(found["m3"], found["m5"]) == pytest.approx(0.25)


def test_missing_model_lags_fail():
    with pytest.raises(fit.FitError):
        fit.read_model_lags("lags m3 " + " ".join(["0"] * 12) + "\n")
    with pytest.raises(fit.FitError):
        fit.lag_error([0.0] * 11, [0.0] * 12)


def test_windows_follow_the_stretch():
    print("windows of a plain run and of one twice as long")
    for stretch, want in ((1, [6.5, 12.5, 12.5, 15.5, 21.5]), (2, [6.5, 18.5, 18.5, 21.5, 33.5])):
        (m3_start, m3_stop), m5_at, (m5_start, m5_stop) = bench.windows(stretch)
        assert [m3_start, m3_stop, m5_at, m5_start, m5_stop] == pytest.approx([value * 1e-9 for value in want])
