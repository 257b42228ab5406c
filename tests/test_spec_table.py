"""The specification table loads, holds the brief's rows, and a malformed table is refused by row."""
from pathlib import Path

import pytest

from dotank import spec

BAD = Path(__file__).parent / "cases" / "bad_spec"
BINDING = {"coverage", "fine_step", "core_current", "amplitude", "startup", "loop_gain"}
STRETCH = {"phase_noise", "area", "vce_peak", "pushing"}
EXPECT = {"bad_direction": "direction 'sideways'", "missing_limit": "binding but has no limit",
          "open_unknown_row": "unknown row 'coverage'", "revision_factor": "more than a factor of 2",
          "unknown_corner": "unknown corners ['hot']"}


def test_table_has_every_brief_row():
    sp = spec.load()
    kinds = {r["id"]: r["kind"] for r in sp["rows"]}
    assert {k for k, v in kinds.items() if v == "binding"} == BINDING
    assert {k for k, v in kinds.items() if v == "stretch"} == STRETCH
    for r in sp["rows"]:
        assert r["revision"] == {} or r["revision"]["reason"]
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
    assert {n: c["temp"] for n, c in corners.items()} == {"tt": 27, "slow": 125, "fast": -40}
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
