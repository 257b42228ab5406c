"""Sizes of the DCO core and the bench coil: the one source of every design number.

Pure Python (no Hdl21 import) so that the KLayout layout script reads it too.
All lengths in metres, as SPICE wants them.
"""
import math

VDD = 1.2                 # supply, V

# Coil pi-model that benches attach at P/N (the spiral is outside the LVS cell).
COIL = dict(L_diff=4.0e-9, Q=12.0, f0=1.83e9, C_sub=50e-15)

# The reference block dco_core: 5 binary coarse bits (bit b = 2**b unit cells), 63 unary fine units.
# Unit sizes are per unit cell; the hand analysis behind them is in the README.
CORE = dict(
    name="dco_core",
    iref=50e-6,                                           # bias current into the IREF pin, A
    pair=dict(Nx=4, le=0.9e-6, we=0.07e-6),
    mirror=dict(w=4e-6, l=1e-6, ng=1),
    tail=dict(w=96e-6, l=1e-6, ng=24),
    cfix=dict(w=19.75e-6, l=19.75e-6),                    # 20 um less the layout's wiring (README, hand 4)
    coarse=dict(bits=5, cap=dict(w=5.2e-6, l=5.2e-6),
                sw=dict(w=12e-6, l=0.13e-6, ng=4),
                rb=dict(w=0.5e-6, l=56e-6)),
    fine=dict(units=63, cap=dict(w=2.65e-6, l=2.65e-6),
              sw=dict(w=1.3e-6, l=0.13e-6, ng=1),
              rb=dict(w=0.5e-6, l=170e-6)),
    cdec=dict(w=20e-6, l=20e-6),
    ptap=dict(w=0.78e-6, l=0.78e-6),
)


def pins(sz=None):
    """Pin names of a core size in netlist order (Hdl21 writes bus bit i of C as C_i, a one-bit bus as C)."""
    sz = sz or CORE
    def bus(name, n):
        return [name] if n == 1 else [f"{name}_{i}" for i in reversed(range(n))]
    return ["VDD", "VSS", "P", "N", "IREF"] + bus("C", sz["coarse"]["bits"]) + bus("F", sz["fine"]["units"])


def coil_rp(coil=COIL):
    """Parallel loss resistance of the coil at f0: Rp = Q * omega * L (differential)."""
    return coil["Q"] * 2 * math.pi * coil["f0"] * coil["L_diff"]


def coil_rp_at(f, coil=COIL):
    """Parallel loss resistance of the coil model at frequency f: its series loss is fixed, so
    Q(f) = omega L / Rs and Rp = Q(f) * omega * L = (omega L)^2 / Rs (equals coil_rp at f0)."""
    wl = 2 * math.pi * f * coil["L_diff"]
    return wl ** 2 / (2 * coil_rs_half(coil))


def coil_rs_half(coil=COIL):
    """Series resistance of each half winding giving that Q at f0."""
    return 2 * math.pi * coil["f0"] * coil["L_diff"] / coil["Q"] / 2
