"""Known-bad Lab 1 submission: the slope factor forced to 1 (gm/Id off by n)."""
from labs.lab1_bias import reference as _ref
from labs.lab1_bias.reference import *  # noqa: F401,F403

MUST_FAIL = ["uicm_fit"]


def extract_uicm(corner, rundir):
    return dict(_ref.extract_uicm(corner, rundir), n=1.0)
