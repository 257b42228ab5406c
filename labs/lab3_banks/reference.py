"""Lab 3 reference: the banks of dco_core (binary coarse, unary fine), sized from the tank (Lab 2) and
the corner spread of f. dotank/design.py takes the bank sizes (BANKS) from here. README.md teaches it.

The kit data it uses: the cap corners (cornerCAP.lib, through Lab 2's corner_caps), the switch's off
capacitance (Lab 2's switch_off_c) and its on resistance (switch_on_r), both measured by simulation.
"""
import math

from dotank import spec
from labs import sim
from labs.lab2_tank import reference as tank

_ROWS = {r["id"]: r for r in spec.load()["rows"]}
BAND = tuple(x * 1e9 for x in spec.limit(_ROWS["coverage"]))       # the coverage row, Hz
STEP_LIMIT = spec.limit(_ROWS["fine_step"]) * 1e6                    # the fine-step row, Hz

# Choices (README, "The choices")
COARSE_BITS = 6              # binary: 63 LSBs
FINE_UNITS = 63              # unary (thermometer), the decode of a 6-bit word
STEP_ROOM = 0.93             # the largest nominal fine step stays under 93 % of the row (mismatch, layout)
F_TOP = 1.01                 # the fine range's top sits about a coarse LSB over the band: 1 % over its edge
LOW_ROOM = 0.03              # all units on, the fast corner reaches 3 % under the band's low edge
LOSS = dict(coarse=0.06, fine=0.075)   # each bank, every unit on: its share of the coil's conductance at most
GRID = dict(fine_cap=0.05e-6, coarse_cap=0.1e-6, fine_sw=0.1e-6, coarse_sw=2e-6)
SW = dict(coarse=dict(l=0.13e-6, ng=4), fine=dict(l=0.13e-6, ng=1))
# drain/source bias: one rhigh from each switch node to VSS; length by the settling and off loss of each
# bank (README, "Bias resistors"): tau = R (C_unit + C_node) about 9 and 10 ns
RB = dict(coarse=dict(w=0.5e-6, l=56e-6), fine=dict(w=0.5e-6, l=170e-6))
KIT_W = dict(coarse=14e-6, fine=1.3e-6)      # the switch widths the kit's off C and on R are measured at
# The layout's wiring, for the post-layout view (Lab 5's layout with 6 coarse bits, from its extraction:
# README, hand 4): across the tank about 143 fF from each of P and N to ground and 24 fF between them (the
# extraction's summary; across P-N the coupling whole and the two sides in series), and at each unit's
# switch node (one side) the wiring of its plate, switch and rhigh beside the switch's off C (fitted to
# the extracted netlist's AC tuning sweep at tt, every coarse code, fine bank off and on: 2.4 fF rms)
C_WIRE_GND, C_WIRE_PN = 143e-15, 24e-15
C_WIRE_DIFF = C_WIRE_PN + C_WIRE_GND / 2
C_NODE_WIRE = dict(coarse=5.15e-15, fine=1.15e-15)
SHIFT = 1.007                # the large-signal shift over the AC resonance (measured +0.57 to +0.88 %)
CFIX_GRID = (12e-6, 18e-6, 0.05e-6)          # the fixed caps' side: from, to, step
SPARE_MIN = 5e6              # the hand's coverage spare at the worse band edge: the row's 3 MHz and 2 MHz for the hand


def sizing_corner():
    """The corner the banks' loss is budgeted at: the hottest (the coil's lowest Q), at its lowest supply
    (the switches' highest R_on): slow_lv."""
    corners = spec.load()["corners"]
    return max(corners, key=lambda c: (corners[c]["temp"], -corners[c]["vdd"]))


def switch_on_r(corner, rundir):
    """On resistance (ohm) of each bank's switch at the kit width, at a corner (gate at the corner's
    supply, the tank's drive: Lab 2's switch_ac): {'coarse': R, 'fine': R}."""
    sw = {b: dict(SW[b], w=KIT_W[b]) for b in ("coarse", "fine")}
    return tank.switch_ac(corner, sw, sim.corner(corner)["vdd"], "real(1/(-i(vd{b})))", "switch_on_r", rundir)


def unit(bank, w_cap, w_sw=None):
    """Sizes of one unit cell: cmim side w_cap, switch width w_sw (the kit width if None), its rhigh."""
    return dict(cap=dict(w=w_cap, l=w_cap), sw=dict(SW[bank], w=w_sw or KIT_W[bank]), rb=dict(RB[bank]))


def grid(x, step, up=False):
    """x on a grid of step (down, or up), robust to float noise."""
    n = x / step
    return (math.ceil(n - 1e-9) if up else math.floor(n + 1e-9)) * step


def coff(bank, u, caps):
    """The off capacitance of a unit's switch at a corner: the kit's (measured at KIT_W) scaled by width."""
    return caps["coff"][bank] * u["sw"]["w"] / KIT_W[bank]


def dc_unit(bank, u, caps):
    """On minus off capacitance of one unit (differential), at a corner's caps."""
    return tank.bit_c(u, 1, True, caps["scale"]) - tank.bit_c(u, 1, False, caps["scale"], coff(bank, u, caps))


def fine_cap(caps_slow):
    """The fine unit's cmim side: the largest on the grid whose step at the top of the fine range, at the
    slow corner (caps +10 %: the largest dC), stays under STEP_ROOM of the row: df = f/2 dC/C."""
    f = F_TOP * BAND[1]
    w = 1e-6
    while True:
        nxt = w + GRID["fine_cap"]
        if f / 2 * dc_unit("fine", unit("fine", nxt), caps_slow) / tank.c_at(f) > STEP_ROOM * STEP_LIMIT:
            return round(w, 12)
        w = nxt


def switch_w(bank, u, ron_w, temp, f0=tank.COIL["f0"]):
    """The smallest switch width on the grid whose bank, every unit on, costs at most LOSS[bank] of the
    coil's conductance at temp: a unit on is its two caps in series (C = cu/2) with R_on, conductance
    about (omega C)^2 R_on; ron_w: R_on times W from the kit (at the sizing corner)."""
    n = 2 ** COARSE_BITS - 1 if bank == "coarse" else FINE_UNITS
    wc = 2 * math.pi * f0 * tank.cmim(u["cap"]) / 2
    r_max = LOSS[bank] / tank.rp(temp=temp) / (n * wc ** 2)
    return round(grid(ron_w / r_max, GRID[f"{bank}_sw"], up=True), 12)


def coarse_cap(sz, caps_fast):
    """The coarse unit's cmim side: the smallest on the grid that, every unit on, pulls the fast corner
    (caps -10 %) LOW_ROOM under the band's low edge (the word then reaches the band at every corner)."""
    target = BAND[0] * (1 - LOW_ROOM)
    w = 3e-6
    while True:
        s = dict(sz, coarse=dict(sz["coarse"], cap=dict(w=w, l=w)))
        code = (2 ** COARSE_BITS - 1, FINE_UNITS)
        if tank.f_of(tank.tank_c(s, code, caps_fast)) <= target:
            return round(w, 12)
        w += GRID["coarse_cap"]


def size_banks(kit, sz):
    """The banks from the kit data of the corners (corner_data) and the rest of the core (sz: cfix, pair):
    {'coarse': dict(bits, cap, sw, rb), 'fine': dict(units, cap, sw, rb)}."""
    at = sizing_corner()
    temp = spec.load()["corners"][at]["temp"]
    wf = fine_cap(kit["slow"])
    fine = unit("fine", wf)
    fine["sw"]["w"] = switch_w("fine", fine, kit[at]["ron"]["fine"] * KIT_W["fine"], temp)
    core = dict(sz, fine=dict(units=FINE_UNITS, **fine), coarse=dict(bits=COARSE_BITS, **unit("coarse", 5e-6)))
    wc = coarse_cap(core, kit["fast"])
    coarse = unit("coarse", wc)
    coarse["sw"]["w"] = switch_w("coarse", coarse, kit[at]["ron"]["coarse"] * KIT_W["coarse"], temp)
    return dict(coarse=dict(bits=COARSE_BITS, **coarse), fine=dict(units=FINE_UNITS, **fine))


def corner_caps(sz, kit_c, view="pre"):
    """Lab 2's caps of a corner (cap scale, each bank's switch off C at its width) from its kit data; in
    the post-layout view each switch node carries its wiring (C_NODE_WIRE) too."""
    node = C_NODE_WIRE if view == "post" else dict(coarse=0.0, fine=0.0)
    return dict(scale=kit_c["scale"], coff={b: coff(b, sz[b], kit_c) + node[b] for b in ("coarse", "fine")})


def view_c(view):
    """The layout's capacitance across P-N in a view (F): none on the schematic."""
    return C_WIRE_DIFF if view == "post" else 0.0


def coverage_spare(sz, kit, view="pre", band=BAND):
    """{corner: (coarse code, spare in Hz)}: at each corner of the kit data, the coarse code whose fine
    range (hand, times SHIFT; in the post-layout view with the layout's wiring) leaves the most of the
    band to spare at its worse edge, and that spare."""
    out = {}
    nf = sz["fine"]["units"]
    for c, kc in kit.items():
        caps = corner_caps(sz, kc, view)
        def f(code):
            return SHIFT * tank.f_of(tank.tank_c(sz, code, caps) + view_c(view))
        spare = {cc: min(f((cc, 0)) - band[1], band[0] - f((cc, nf))) for cc in range(2 ** sz["coarse"]["bits"])}
        best = max(spare, key=spare.get)
        out[c] = (best, spare[best])
    return out


def fixed_cap(kit, sz):
    """The fixed caps' side (on CFIX_GRID) and the banks that follow from it (size_banks): of the sides
    whose worst coverage spare (hand, every corner, on the schematic and with the layout's wiring) is at
    least SPARE_MIN, the one whose coarse codes keep the most room from both ends of the word (the hand's
    codes are +-2); on a tie the larger spare. Returns (side, banks, worst spare in Hz)."""
    lo, hi, step = CFIX_GRID
    best = None
    for k in range(round((hi - lo) / step) + 1):
        w = round(lo + k * step, 12)
        s = dict(sz, cfix=dict(w=w, l=w))
        s.update(size_banks(kit, s))
        picks = [v for view in ("pre", "post") for v in coverage_spare(s, kit, view).values()]
        top = 2 ** s["coarse"]["bits"] - 1
        room = min(min(c for c, _ in picks), top - max(c for c, _ in picks))
        worst = min(x for _, x in picks)
        key = (worst >= SPARE_MIN, room, worst)
        if best is None or key > best[0]:
            best = (key, w, {b: s[b] for b in ("coarse", "fine")}, worst)
    return best[1:]


def corner_data(corner, rundir):
    """Kit data of a corner for the sizing: Lab 2's caps (cap scale, switch off C at the kit widths) and
    the switches' on resistance."""
    caps = tank.corner_caps(corner, {b: unit(b, 1e-6) for b in ("coarse", "fine")}, rundir)
    return dict(caps, ron=switch_on_r(corner, rundir))


def unit_z(u, bank, on, caps, ron, f):
    """Impedance of one unit cell across the tank (P to N) at f: its two cmim in series with, on, the
    switch's R_on, off, each switch node (its off C beside the rhigh to VSS)."""
    w = 2 * math.pi * f
    zc = 1 / (1j * w * tank.cmim(u["cap"], caps["scale"]))
    if on:
        return 2 * zc + ron
    cx = tank.node_cap(u, 1, coff(bank, u, caps))
    ynode = 1j * w * cx + 1 / tank.rhigh(u["rb"])
    return 2 * zc + 2 / ynode


def bank_g(sz, code, caps, f):
    """Conductance (S, across P-N) of both banks at a code (coarse word, fine count) at f: every unit
    cell on or off (unit_z), at a corner's kit data (caps: scale, coff, ron at the kit widths)."""
    coarse, fine = code
    g = 0.0
    for b in ("coarse", "fine"):
        bank = sz[b]
        ron = caps["ron"][b] * KIT_W[b] / bank["sw"]["w"]
        if b == "coarse":
            units = [(2 ** k, (coarse >> k) & 1) for k in range(bank["bits"])]
        else:
            units = [(fine, True), (bank["units"] - fine, False)]
        g += sum(n * (1 / unit_z(bank, b, bool(on), caps, ron, f)).real for n, on in units if n)
    return g


def hand_figures(banks, kit, sz, corner="tt"):
    """Per bank, at a corner: Con and Coff of one unit (differential, F) and their ratio, the unit's Q on
    (1/(omega Ron C)) and off, the bank's share of the coil's conductance with every unit on and every
    unit off, the settling time constant of a switch node after the supply step (its rhigh times the unit's
    cap and the node's), and (fine) the step of one unit at the band's two edges (Hz): df = f/2 dC/C."""
    caps, f0 = kit[corner], tank.COIL["f0"]
    out = {}
    for b, bank in banks.items():
        ron = caps["ron"][b] * KIT_W[b] / bank["sw"]["w"]
        n = sum(bank.get("weights") or [2 ** k for k in range(bank["bits"])]) if b == "coarse" else bank["units"]
        z = {on: unit_z(bank, b, on, caps, ron, f0) for on in (True, False)}
        c = {on: -1 / (2 * math.pi * f0 * z[on].imag) for on in z}
        q = {on: -z[on].imag / z[on].real for on in z}
        share = {on: n * (1 / z[on]).real * tank.rp() for on in z}
        cu, cx = tank.cmim(bank["cap"], caps["scale"]), tank.node_cap(bank, 1, coff(b, bank, caps))
        fig = dict(c_on=c[True], c_off=c[False], ratio=c[True] / c[False], q_on=q[True], q_off=q[False],
                   loss_on=share[True], loss_off=share[False], tau=tank.rhigh(bank["rb"]) * (cu + cx))
        if b == "fine":
            fig["steps"] = {f: f / 2 * (c[True] - c[False]) / tank.c_at(f) for f in BAND}
        out[b] = fig
    return out


KIT_FILE = sim.ROOT / "labs" / "lab3_banks" / "kit.json"


def kit_data():
    """The committed kit data of every corner (kit.json, written by main)."""
    import json
    if not KIT_FILE.is_file():
        raise RuntimeError(f"lab3: {KIT_FILE} is missing (python -m labs.lab3_banks.reference writes it)")
    return json.loads(KIT_FILE.read_text())


def main():
    """Measure the kit data at every corner of the spec and write kit.json."""
    sim.write_corners(KIT_FILE, corner_data, "lab3")


if __name__ == "__main__":
    main()
