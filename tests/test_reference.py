"""The reference spine core: clean DRC and LVS, every binding row met pre- and post-layout
at every corner (or standing on the open-figures list), and a datasheet with every row."""
from dotank import flow, spec


def test_drc_clean(reports):
    drc = reports["ref"]["drc"]
    assert drc["count"] == 0, f"DRC violations on the reference: {drc}"


def test_lvs_match(reports):
    lvs = reports["ref"]["lvs"]
    assert lvs["match"], f"LVS does not match: {lvs}"


def test_both_views_at_every_corner(reports):
    views = reports["ref"]["views"]
    corners = set(spec.load()["corners"])
    assert set(views) == {"pre", "post"}
    for v in views.values():
        assert set(v) == corners


def test_spec_rows_gate(reports):
    """Binding rows unmet and not on the open-figures list fail; listed rows that are met fail too."""
    assert reports["ref"]["failures"] == []


def test_tuning_word(reports):
    assert reports["ref"]["tuning_word"] == []


def test_datasheet_has_every_row(reports):
    text = flow.DATASHEET.read_text()
    sp = spec.load()
    for row in sp["rows"]:
        for c in row["corners"]:
            for view in ("pre", "post"):
                if row["id"] == "area" and view == "pre":
                    continue
                assert f"| {row['id']} | {row['kind']} |" in text and f"| {view} | {c} |" in text
    assert "Open-figures list" in text
    for e in sp["open"]:
        assert e["row"] in text.split("Open-figures list")[1]
