"""Sizes of the spine DCO core and the bench coil: the one source of every design number.

Pure Python (no Hdl21 import) so that the KLayout layout script reads it too.
All lengths in metres, as SPICE wants them.
"""
import math

VDD = 1.2                 # supply, V
IREF = 24.5e-6            # bias current into the IREF pin, A (centres the core current between its row and the amplitude row over mismatch)

# Coil pi-model that benches attach at P/N (the spiral is outside the LVS cell).
COIL = dict(L_diff=3.0e-9, Q=12.0, f0=1.83e9, C_sub=50e-15)

# Device sizes of dco_core_spine. w is the total width over ng fingers.
SPINE = dict(
    pair=dict(Nx=4, le=0.9e-6, we=0.07e-6),               # npn13G2 each side; emitter as drawn (model scales by Nx)
    mirror=dict(w=4e-6, l=1e-6, ng=1),                    # diode-connected reference; 4 um2 for matching
    tail=dict(w=224e-6, l=1e-6, ng=56),                   # 56 x mirror
    cfix=dict(w=26e-6, l=26e-6),                          # fixed cmim, two anti-parallel across P-N
    coarse=dict(cap=dict(w=22e-6, l=22e-6),               # coarse MSB, each side
                sw=dict(w=192e-6, l=0.13e-6, ng=64),
                rb=dict(w=0.5e-6, l=7.5e-6)),             # rhigh bias of switch D/S
    fine=dict(cap=dict(w=2.4e-6, l=2.4e-6),               # one fine unit, each side
              sw=dict(w=1e-6, l=0.13e-6, ng=1),
              rb=dict(w=0.5e-6, l=7.5e-6)),
    cdec=dict(w=20e-6, l=20e-6),                          # VDD-VSS decoupling cmim
    ptap=dict(w=0.78e-6, l=0.78e-6),
)


def coil_rp(coil=COIL):
    """Parallel loss resistance of the coil at f0: Rp = Q * omega * L (differential)."""
    return coil["Q"] * 2 * math.pi * coil["f0"] * coil["L_diff"]


def coil_rs_half(coil=COIL):
    """Series resistance of each half winding giving that Q at f0."""
    return 2 * math.pi * coil["f0"] * coil["L_diff"] / coil["Q"] / 2
