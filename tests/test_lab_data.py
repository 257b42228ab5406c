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



def test_sizing_corner_is_the_hottest_at_the_lowest_supply():
    """Labs 2 and 3 size for the coil's lowest Q and the switches' highest R_on: slow_lv (125 C, 1.08 V);
    the rule picks it from the table (a warmer corner, or the same heat at a lower supply, would win)."""
    assert lab3.sizing_corner() == "slow_lv"
    c = spec.load()["corners"]["slow_lv"]
    assert (c["temp"], c["vdd"]) == (125, 1.08)


def test_coil_is_lab2s_sizing():
    """The stated coil's L is Lab 2's size_coil: the smallest on its grid whose amplitude at the sizing
    corner's temperature, the band's low edge, Lab 1's tail and Lab 3's loss budget reaches the room
    over the amplitude row; one grid step less does not."""
    from labs.lab1_bias import reference as lab1
    from labs.lab2_tank import reference as lab2
    rows = {r["id"]: r for r in spec.load()["rows"]}
    temp = spec.load()["corners"][lab3.sizing_corner()]["temp"]
    lo = spec.limit(rows["coverage"])[0] * 1e9
    amp = spec.limit(rows["amplitude"]) * 1e-3
    loss = sum(lab3.LOSS.values())
    assert lab2.size_coil(lab1.I_TAIL, amp, temp, lo, loss) == design.COIL["L_diff"] == 5.5e-9
    less = dict(design.COIL, L_diff=design.COIL["L_diff"] - lab2.L_GRID)
    assert 2 / 3.141592653589793 * lab1.I_TAIL * lab2.rp_at(lo, less, temp) * (1 - loss) < lab2.AMP_ROOM * amp


def test_fixed_caps_are_lab3s():
    """dco_core's fixed caps are Lab 3's fixed_cap: the side whose worst hand coverage spare over every
    corner, schematic and layout, is the largest; that spare is over the coverage row's 3 MHz."""
    w, banks, worst = lab3.fixed_cap(lab3.kit_data(), dict(design.CORE, cfix=None, coarse=None, fine=None))
    assert design.CORE["cfix"] == dict(w=w, l=w)
    assert {b: design.CORE[b] for b in banks} == banks
    assert worst > 3e6
