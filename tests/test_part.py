"""Tests of the tap-load and skew measurements of the drawn part"""

import numpy as np
import pytest

from meas import part
from meas.wave import WaveError

NETLIST = """* flat part
.subckt frecon_analog t0 t1 VSS
X0 t0 a VSS VSS sg13_lv_nmos w=1u l=0.13u
C0 t0 VSS 1.5f
C1 t1 VSS 0.75f
C2 t0 t1 0.25f
+ 
.ends
"""


def test_loads_add_ground_and_coupling():
    print("tap loads of a small netlist")
    loads = part.net_loads(NETLIST, "frecon_analog", ["t0", "t1"])
    assert loads == pytest.approx([1.75e-15, 1.0e-15])


def test_a_net_without_capacitance_fails():
    print("a tap with no capacitance")
    with pytest.raises(WaveError):
        part.net_loads(NETLIST, "frecon_analog", ["t0", "t2"])


def test_a_garbled_value_fails():
    print("a garbled capacitance")
    with pytest.raises(WaveError):
        part.net_loads(NETLIST.replace("0.75f", "0.75q"), "frecon_analog", ["t1"])


def clock(time, delay):
    return np.clip((np.mod(time - delay, 10e-9) < 5e-9) * 1.2, 0, 1.2)


def test_skew_is_the_widest_spread_in_either_order():
    print("skew of three clocks, the late one first and last")
    time = np.linspace(0, 40e-9, 400001)
    early, middle, late = clock(time, 2e-9), clock(time, 2.001e-9), clock(time, 2.004e-9)
    assert part.skew(time, [late, early, middle], 0.6, 1e-9) == pytest.approx(4e-12, abs=0.3e-12)
    assert part.skew(time, [early, middle, late], 0.6, 1e-9) == pytest.approx(4e-12, abs=0.3e-12)


def test_a_dead_clock_fails():
    print("skew with one clock stuck low")
    time = np.linspace(0, 40e-9, 40001)
    with pytest.raises(WaveError):
        part.skew(time, [clock(time, 2e-9), np.zeros_like(time)], 0.6, 1e-9)
