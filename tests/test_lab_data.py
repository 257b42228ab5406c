"""The labs' committed kit data are what the kit gives today, and the block is sized from them."""
import pytest

from dotank import design, spec
from labs.lab3_banks import reference as lab3

CORNERS = list(spec.load()["corners"])


@pytest.mark.parametrize("c", CORNERS)
def test_committed_bank_kit_data_is_the_kits(kit_root, tmp_path, c):
    """labs/lab3_banks/kit.json (cap scale, switch off C and on R per corner) within 0.5 % of a fresh
    measurement."""
    fresh, kept = lab3.corner_data(c, tmp_path), lab3.kit_data()[c]
    assert fresh["scale"] == pytest.approx(kept["scale"], rel=1e-9)
    for k in ("coff", "ron"):
        for b in ("coarse", "fine"):
            assert fresh[k][b] == pytest.approx(kept[k][b], rel=5e-3), (k, b)


def test_block_banks_are_lab3s():
    """dco_core's banks are Lab 3's sizing, and the sizing rules hold for them: the largest fine step at
    the slow corner under STEP_ROOM of the row, the fast corner's lowest f LOW_ROOM under the band."""
    kit = lab3.kit_data()
    banks = lab3.size_banks(kit, dict(design.CORE, coarse=None, fine=None))
    assert {b: design.CORE[b] for b in banks} == banks
    f = lab3.F_TOP * lab3.BAND[1]
    step = f / 2 * lab3.dc_unit("fine", design.CORE["fine"], kit["slow"]) / lab3.tank.c_at(f)
    assert step <= lab3.STEP_ROOM * lab3.STEP_LIMIT
    code = (2 ** design.CORE["coarse"]["bits"] - 1, design.CORE["fine"]["units"])
    assert lab3.tank.f_of(lab3.tank.tank_c(design.CORE, code, kit["fast"])) <= lab3.BAND[0] * (1 - lab3.LOW_ROOM)

