"""Where the IHP SG13G2 kit lies; a missing kit is 'nokit'."""
import os
from pathlib import Path


class NoKit(RuntimeError):
    """The kit is not there: tests report 'nokit' and fail."""


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NoKit("nokit: PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise NoKit(f"nokit: no ihp-sg13g2 kit under PDK_ROOT={root}")
    return kit


def models():
    return kit_root() / "libs.tech" / "ngspice" / "models"


def sections(lib):
    """Section names of one of the kit's corner libraries (e.g. cornerMOSlv.lib)."""
    text = (models() / lib).read_text()
    return {ln.split()[1] for ln in text.splitlines() if ln.upper().startswith(".LIB ")}


def lib_param(lib, section, name):
    """Value of a '.param name = expr' inside one section of a kit library (expr a product of numbers)."""
    inside = False
    for ln in (models() / lib).read_text().splitlines():
        words = ln.split()
        if words[:1] and words[0].upper() == ".LIB":
            inside = words[1:2] == [section]
        elif words[:1] and words[0].upper() == ".ENDL":
            inside = False
        elif inside and words[:2] == [".param", name]:
            value = 1.0
            for factor in ln.split("=", 1)[1].split("*"):
                value *= float(factor)
            return value
    raise KeyError(f"{lib}: no .param {name} in section {section}")
