"""Sizes of the DCO core and the bench coil: the one source of every design number.

Pure Python (no Hdl21 import) so that the KLayout layout script reads it too.
All lengths in metres, as SPICE wants them. The labs' references are the sources: the coil comes from
Lab 2 (labs/lab2_tank/reference.py), IREF, the mirror, the tail and the pair from Lab 1
(labs/lab1_bias/reference.py: the tail sized by the UICM), the banks from Lab 3
(labs/lab3_banks/reference.py: sized from the tank and the kit data of the corners).
"""
from labs.lab1_bias import reference as lab1
from labs.lab2_tank import reference as lab2
from labs.lab3_banks import reference as lab3

VDD = 1.2                 # supply, V (specs/dco.toml supply; a test holds the two equal)

# Coil pi-model that benches attach at P/N (the spiral is outside the LVS cell).
COIL = lab2.COIL
if lab1.BIAS is None:
    raise RuntimeError("design: labs/lab1_bias/uicm.json is missing (python -m labs.lab1_bias.reference writes it)")

# The reference block dco_core: 5 binary coarse bits (bit b = 2**b unit cells), 63 unary fine units.
# Unit sizes are per unit cell; the hand analysis behind them is in the README.
CORE = dict(
    name="dco_core",
    iref=lab1.BIAS["iref"],                               # bias current into the IREF pin, A
    pair=dict(lab1.PAIR),
    mirror=dict(lab1.BIAS["mirror"]),
    tail=dict(lab1.BIAS["tail"]),
    cfix=None, coarse=None, fine=None,                    # the fixed caps and the banks: Lab 3, below
    cdec=dict(w=20e-6, l=20e-6),
    ptap=dict(w=0.78e-6, l=0.78e-6),
    antenna=dict(w=0.78e-6, l=0.78e-6),                   # dantenna on each fine gate line (Ant.b)
)


# the fixed caps and the banks from the tank and the corners' kit data (Lab 3's fixed_cap: the side whose
# worst coverage spare over every corner, schematic and layout, is the largest; its banks by size_banks)
_W, _BANKS, _ = lab3.fixed_cap(lab3.kit_data(), CORE)
CORE.update(cfix=dict(w=_W, l=_W), **_BANKS)


def pins(sz=None):
    """Pin names of a core size in netlist order (Hdl21 writes bus bit i of C as C_i, a one-bit bus as C)."""
    sz = sz or CORE
    def bus(name, n):
        return [name] if n == 1 else [f"{name}_{i}" for i in reversed(range(n))]
    return ["VDD", "VSS", "P", "N", "IREF"] + bus("C", sz["coarse"]["bits"]) + bus("F", sz["fine"]["units"])

