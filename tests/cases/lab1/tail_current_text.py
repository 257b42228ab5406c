"""Known-bad Lab 1 submission: tail_current gives its answer as text ('1.2 mA'), not a number in A."""
from labs.lab1_bias import reference as _ref
from labs.lab1_bias.reference import *  # noqa: F401,F403

MUST_FAIL = ["tail_current"]


def tail_current(bias):
    return f"{_ref.tail_current(bias) * 1e3:.1f} mA"
