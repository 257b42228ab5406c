"""Phase-noise stretch row: the ISF by charge injection and the .noise current are real measurements."""
import math

import pytest

from dotank import design, phasenoise
from labs.lab2_tank import reference as tank


@pytest.fixture(scope="module")
def pn(reports):
    """The reference flow's phase-noise measurement (schematic view, tt)."""
    pn = reports["ref"]["phasenoise"]
    assert pn is not None, "the reference flow measured no phase noise"
    return pn


def test_gamma_periodic(pn):
    """An ISF averages to (nearly) zero over a period for a symmetric LC core."""
    assert len(pn["gamma"][0]) == phasenoise.K
    assert abs(pn["gamma_mean"]) < 0.1 * pn["gamma_rms"]


def test_gamma_sine_like(pn):
    """LC tank: Gamma_rms near 1/sqrt(2), phases spread evenly over one period."""
    assert 0.5 < pn["gamma_rms"] < 0.9
    steps = [(b - a) % 1.0 for a, b in zip(pn["phases"], pn["phases"][1:])]      # phases are modulo one period
    assert all(abs(s - 1 / phasenoise.K) < 0.1 / phasenoise.K for s in steps)


def test_linear_in_dq(pn):
    """Two charges (1 % and 2 % of qmax) give the same Gamma."""
    assert pn["linearity"] < 0.1


def test_shift_above_numerical_floor(pn):
    """Two zero-amplitude runs with different breakpoints agree far better than the measured shifts: the
    floor under 1 % of them (1.6e-3 on the 5.5 nH design, CI's short form on e8431d0)."""
    assert pn["floor_s"] < 1e-2 * pn["shift_rms_s"]


def test_qmax_from_tank(pn):
    """qmax = C_diff * V_peak with C_diff from f0 and the coil; f0 inside the band; the amplitude (tt, fine
    bank off: 610 mV on the 5.5 nH design) between the amplitude row and the voltage-limited ceiling."""
    assert 1.78e9 < pn["f0"] < 1.90e9
    assert 0.3 < pn["amp"] < 1.2
    assert math.isclose(pn["qmax"], pn["cdiff"] * pn["amp"], rel_tol=1e-9)


def test_noise_current(pn):
    """Core noise current is real (not zero) and the coil term is 4kT/Rp."""
    kt4 = 4 * phasenoise.KB * (27 + 273.15)
    assert math.isclose(pn["in2_coil"], kt4 / tank.rp_at(pn["f0"]), rel_tol=1e-9)
    assert 0.1 * pn["in2_coil"] < pn["in2_core"] < 100 * pn["in2_coil"]


def test_phase_noise_band(pn):
    """A Q=12 tank at about 1.4 mA lands between -140 and -80 dBc/Hz at 1 MHz."""
    assert -140 < pn["pn_dbc"] < -80
    expect = 10 * math.log10(pn["gamma_rms"] ** 2 * pn["in2"] / (2 * pn["qmax"] ** 2 * (2 * math.pi * 1e6) ** 2))
    assert math.isclose(pn["pn_dbc"], expect, abs_tol=1e-9)
