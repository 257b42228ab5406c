"""The coil pi-model over temperature: its series loss follows the winding metal's sheet-resistance
temperature coefficient, so its Rp at each corner's temperature is the stated Q's over (1 + TC dT).
Hand figures here are written from the stated coil and the coefficient, not from Lab 2's functions."""
import math

import pytest

from dotank import benches, design, gen, spec
from labs.lab2_tank import checker as lab2_checker
from labs.lab2_tank import reference as tank

TC_TOPMETAL2 = 3800e-6      # 1/K, SG13G2 process specification, section 2.13
TC_TOPMETAL1 = 3700e-6


def hand_rp(temp, coil=design.COIL):
    """Rp at f0 from the stated coil: the series loss Rs = omega0 L / 12 at 27 C risen by 3800 ppm/K, its
    parallel equivalent Rs (1 + Q^2) with Q = omega0 L / Rs (Q omega0 L to within 1/Q^2)."""
    assert coil["metal"] == "TopMetal2" and coil["Q"] == 12.0 and coil["t_q"] == 27.0
    wl = 2 * math.pi * coil["f0"] * coil["L_diff"]
    rs = wl / 12.0 * (1 + TC_TOPMETAL2 * (temp - 27.0))
    return rs * (1 + (wl / rs) ** 2)


def test_coefficients_are_the_process_specs():
    assert tank.METAL_TC == dict(TopMetal1=TC_TOPMETAL1, TopMetal2=TC_TOPMETAL2)


@pytest.mark.parametrize("temp", [27.0, 125.0, -40.0])
def test_model_rp_against_hand(kit_root, tmp_path, temp):
    """The benches' coil (benches/coil.inc with coil_pi at temp), simulated: 1/Re(Y) at f0 within 0.2 %
    of the hand figure (at 125 C 27 % under the 27 C one, at -40 C 34 % over: a coefficient left out,
    halved or of the wrong sign fails)."""
    m = lab2_checker.measure(tank.coil_pi(design.COIL, temp), tmp_path)
    assert m["rp"]["f0"] == pytest.approx(hand_rp(temp), rel=2e-3)


def test_rp_falls_with_temperature():
    """Hotter is lossier: Rp at 125 C under Rp at 27 C under Rp at -40 C, and Q at 125 C about 8.74."""
    assert tank.rp(temp=125) < tank.rp(temp=27) < tank.rp(temp=-40)
    assert tank.q_at(125) == pytest.approx(12 / (1 + 98 * TC_TOPMETAL2), rel=1e-9)
    assert tank.q_at(125) == pytest.approx(8.74, abs=0.01)


def test_benches_take_each_corners_temperature_and_supply(tmp_path):
    """What the benches render at each corner: the coil's RS at the corner's temperature, the supply
    pin and every gate line at the corner's vdd."""
    sz = design.CORE
    dut = gen.write(tmp_path / "netlist", sz)
    nf = sz["fine"]["units"]
    for name, corner in spec.load()["corners"].items():
        vals = benches.values(corner, (1, nf), dut, sz)
        rs = vals["RS"]
        want = 2 * math.pi * design.COIL["f0"] * design.COIL["L_diff"] / 12.0 / 2 * (1 + TC_TOPMETAL2 * (corner["temp"] - 27))
        assert rs == pytest.approx(want, rel=1e-9), name
        assert vals["VDD"] == corner["vdd"], name
        levels = [float(ln.split()[-1]) for ln in vals["GATES"].splitlines()]
        assert sorted(levels) == [0.0] * (len(levels) - 1 - nf) + [corner["vdd"]] * (1 + nf), name
        ctl = benches.tune_control(sz, [(0, 0), (1, nf)], corner["vdd"])
        assert f"dc = {corner['vdd']}" in ctl and "dc = 1.2\n" not in ctl.replace(f"dc = {corner['vdd']}", ""), name
