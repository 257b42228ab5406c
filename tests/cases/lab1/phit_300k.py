"""Known-bad Lab 1 submission, a deliberate wrong one: the extraction takes phi_t at 300 K at every corner,
not at the corner's temperature. The fit sees n only in the product n phi_t, so Id and gm/Id still fit the
kit; n itself comes out 0.95 at the fast corner (-40 C) and 1.62 at the slow one (125 C)."""
import math

from labs.lab1_bias import reference as _ref
from labs.lab1_bias.reference import *  # noqa: F401,F403

MUST_FAIL = ["uicm_fit"]


def phi_t(temp_c):
    """kT/q at 300 K, whatever temp_c is (the deliberate error)."""
    return 1.380649e-23 * 300.0 / 1.602176634e-19


def extract_uicm(corner, rundir):
    """The reference's extraction, with the phi_t above."""
    temp = _ref.sim.corner(corner)["temp"]
    pt = phi_t(temp)
    g = _ref.gm_id_curve(_ref.kit_sweep(corner, rundir))
    peak = max(range(len(g)), key=lambda k: g[k][2])
    n = 1 / (pt * g[peak][2])
    target = 2 / 3 * g[peak][2]
    k = next(k for k in range(peak, len(g)) if g[k][2] <= target)
    (va, ia, ga), (vb, ib, gb) = g[k - 1], g[k]
    t = (ga - target) / (ga - gb)
    vt0 = va + t * (vb - va)
    i_s = math.exp(math.log(ia) + t * (math.log(ib) - math.log(ia))) / 3
    return dict(n=n, vt0=vt0, i_sq=i_s * _ref.SWEEP["l"] / _ref.SWEEP["w"], phit=pt, temp=temp)
