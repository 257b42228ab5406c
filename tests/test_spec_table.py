"""The specification table loads, holds the brief's rows, and a malformed table is refused by row."""
from pathlib import Path

import pytest

from dotank import spec

BAD = Path(__file__).parent / "cases" / "bad_spec"
BINDING = {"coverage", "fine_step", "core_current", "amplitude", "startup", "loop_gain"}
STRETCH = {"phase_noise", "area", "vce_peak", "pushing"}
EXPECT = {"bad_direction": "direction 'sideways'", "missing_limit": "binding but has no limit",
          "open_unknown_row": "unknown row 'coverage'", "unknown_field": "has unknown fields ['note']",
          "unknown_corner": "unknown corners ['hot']", "missing_vdd": "corner 'tt' lacks vdd",
          "vdd_text": "corner 'tt' has a malformed temp or vdd (27, '1.2')"}


def test_table_has_every_brief_row():
    sp = spec.load()
    kinds = {r["id"]: r["kind"] for r in sp["rows"]}
    assert {k for k, v in kinds.items() if v == "binding"} == BINDING
    assert {k for k, v in kinds.items() if v == "stretch"} == STRETCH
    for r in sp["rows"]:
        assert len(r["corners"]) >= (3 if r["kind"] == "binding" else 1)


def test_brief_limits():
    rows = {r["id"]: r for r in spec.load()["rows"]}
    assert spec.limit(rows["coverage"]) == [1.80, 1.86]
    assert spec.limit(rows["fine_step"]) == 2.0
    assert spec.limit(rows["core_current"]) == 1.5
    assert spec.limit(rows["amplitude"]) == 300.0
    assert spec.limit(rows["startup"]) == 100.0
    assert spec.limit(rows["loop_gain"]) == 2.5
    assert spec.limit(rows["vce_peak"]) == 1.5


@pytest.mark.parametrize("path", sorted(BAD.glob("*.toml")), ids=lambda p: p.stem)
def test_malformed_table_is_refused_in_one_line(path):
    with pytest.raises(spec.SpecError) as err:
        spec.load(path)
    msg = str(err.value)
    assert "\n" not in msg and msg.startswith("spec:")
    assert EXPECT[path.stem] in msg


def test_missing_table_named():
    with pytest.raises(spec.SpecError, match="no specification table"):
        spec.load("/nonexistent/dco.toml")


def test_corners_are_kit_sections(kit_root):
    """Every corner names sections that exist in the kit's corner libraries (and their *_mismatch
    twins, which the Monte Carlo uses), at the temperatures the kit's corners are meant for."""
    libs = {"mos": "cornerMOSlv.lib", "hbt": "cornerHBT.lib", "cap": "cornerCAP.lib", "res": "cornerRES.lib",
            "dio": "cornerDIO.lib"}
    sections = {}
    for key, lib in libs.items():
        text = (kit_root / "libs.tech" / "ngspice" / "models" / lib).read_text()
        sections[key] = {ln.split()[1] for ln in text.splitlines() if ln.upper().startswith(".LIB ")}
    corners = spec.load()["corners"]
    for name, c in corners.items():
        for key in libs:
            assert c[key] in sections[key], (name, key, c[key])
            assert key == "dio" or c[key] + "_mismatch" in sections[key], (name, key)
    assert {n: c["temp"] for n, c in corners.items()} == {"tt": 27, "slow": 125, "fast": -40, "slow_lv": 125, "fast_hv": -40}
    assert {n: c["vdd"] for n, c in corners.items()} == {"tt": 1.2, "slow": 1.2, "fast": 1.2, "slow_lv": 1.08, "fast_hv": 1.32}
    assert (corners["slow"]["mos"], corners["fast"]["mos"]) == ("mos_ss", "mos_ff")
    assert (corners["slow"]["cap"], corners["fast"]["cap"]) == ("cap_wcs", "cap_bcs")
    assert (corners["slow"]["dio"], corners["fast"]["dio"]) == ("dio_ss", "dio_ff")


def test_open_entry_with_unknown_view(tmp_path):
    bad = tmp_path / "dco.toml"
    bad.write_text(spec.SPEC.read_text() + '\n[[open]]\nrow = "amplitude"\nview = "postlayout"\nreason = "x"\n')
    with pytest.raises(spec.SpecError, match="unknown view"):
        spec.load(bad)


def test_corner_rc_pairing():
    """Every corner's post-layout run uses the one typical RC technology that extraction has, and the
    extraction step runs kpex with the kit the spec names."""
    from dotank import pex
    sp = spec.load()
    assert sp["extraction"]["pdk"] == pex.KPEX_PDK == "ihp-sg13g2"
    assert {c["rc"] for c in sp["corners"].values()} == {sp["extraction"]["rc"]} == {"typical"}


def test_corner_with_another_rc_refused(tmp_path):
    bad = tmp_path / "dco.toml"
    bad.write_text(spec.SPEC.read_text().replace('[corners.slow]\nrc = "typical"', '[corners.slow]\nrc = "rcworst"'))
    with pytest.raises(spec.SpecError, match="corner 'slow' pairs with RC 'rcworst'"):
        spec.load(bad)


# The specification's values, written out once more: a change to a limit, unit, direction, corner list,
# a corner's kit section, temperature, supply or RC pairing fails here (the table is the contract).
SLOW = dict(mos="mos_ss", hbt="hbt_wcs", cap="cap_wcs", res="res_wcs", dio="dio_ss", temp=125, rc="typical")
FAST = dict(mos="mos_ff", hbt="hbt_bcs", cap="cap_bcs", res="res_bcs", dio="dio_ff", temp=-40, rc="typical")
CORNERS = {
    "tt": dict(mos="mos_tt", hbt="hbt_typ", cap="cap_typ", res="res_typ", dio="dio_tt", temp=27, vdd=1.2, rc="typical"),
    "slow": dict(SLOW, vdd=1.2),
    "fast": dict(FAST, vdd=1.2),
    "slow_lv": dict(SLOW, vdd=1.08),          # VDD 1.2 V - 10 %
    "fast_hv": dict(FAST, vdd=1.32),          # VDD 1.2 V + 10 %
}
ALL = ["tt", "slow", "fast", "slow_lv", "fast_hv"]
ROWS = {  # id: (kind, limit, unit, direction, corners)
    "coverage": ("binding", [1.80, 1.86], "GHz", "cover", ALL),
    "fine_step": ("binding", 2.0, "MHz", "max", ALL),
    "core_current": ("binding", 1.5, "mA", "max", ALL),
    "amplitude": ("binding", 300.0, "mV", "min", ALL),
    "startup": ("binding", 100.0, "ns", "max", ALL),
    "loop_gain": ("binding", 2.5, "", "min", ALL),
    "pushing": ("stretch", None, "MHz/V", "max", ALL),
    "phase_noise": ("stretch", None, "dBc/Hz", "max", ["tt"]),
    "area": ("stretch", None, "mm2", "max", ["tt"]),
    "vce_peak": ("stretch", 1.5, "V", "max", ALL),
}


def test_every_corner_pinned():
    """Every corner: its five kit sections, temperature, supply and RC pairing (slow and fast also at
    VDD 1.2 V -10 % and +10 %); the nominal supply of 1.2 V (design.VDD, which must be the spec's)."""
    from dotank import design
    sp = spec.load()
    assert sp["corners"] == CORNERS
    assert sp["supply"] == 1.2 and design.VDD == sp["supply"]
    assert sp["extraction"] == dict(tool="klayout-pex 2.5D", pdk="ihp-sg13g2", rc="typical")


def test_every_row_pinned():
    """Every row: kind, limit, unit, direction and corner list, as the specification states them."""
    got = {r["id"]: (r["kind"], r.get("limit"), r["unit"], r["direction"], r["corners"]) for r in spec.load()["rows"]}
    assert got == ROWS


def test_benches_take_the_corner_sections():
    """The corner header the benches render names the spec's five sections and temperature."""
    from dotank import benches
    for name, c in CORNERS.items():
        text = benches._fill((benches.BENCHES / "corner.inc").read_text(),
                             dict(MOS=c["mos"], HBT=c["hbt"], CAP=c["cap"], RES=c["res"], DIO=c["dio"], TEMP=c["temp"]))
        for lib, key in (("cornerMOSlv", "mos"), ("cornerHBT", "hbt"), ("cornerCAP", "cap"), ("cornerRES", "res"),
                         ("cornerDIO", "dio")):
            assert f".lib {lib}.lib {c[key]}" in text
        assert f".temp {c['temp']}" in text
