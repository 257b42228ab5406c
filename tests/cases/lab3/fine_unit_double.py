"""Known-bad Lab 3 submission: the fine unit's cap twice the size: a step over the fine-step row."""
import math

from labs.lab3_banks import reference as _ref
from labs.lab3_banks.reference import *  # noqa: F401,F403

MUST_FAIL = ["fine_steps"]


def size_banks(kit, sz):
    b = _ref.size_banks(kit, sz)
    cap = b["fine"]["cap"]
    cap["w"] = cap["l"] = cap["w"] * math.sqrt(2)
    return b
