"""Read figures from Moreira 2021, "Low Power Digitally Controlled Oscillator for IoT Applications", as
copied into the shared reference documents (never retyped into the project); its path is THESIS, the one
place that names the file. A figure is found by its table caption or by a sentence pattern in a section,
and quoted with that section.
"""
import re
from pathlib import Path

THESIS = Path(__file__).resolve().parent.parent.parent / "shared" / "reference" / "moreira2021_dco_thesis.txt"
UNITS = {"nH": 1e-9, "pF": 1e-12, "fF": 1e-15, "GHz": 1e9, "MHz": 1e6, "um": 1e-6, "mum": 1e-6,
         "KOmega": 1e3, "kOmega": 1e3, "Omega": 1.0, "": 1.0}


class ThesisError(RuntimeError):
    """The thesis is not where the index puts it, or a figure is not in it; one line."""


def text():
    if not THESIS.is_file():
        raise ThesisError(f"thesis: no file {THESIS} (copy ../shared/reference beside the checkout)")
    return THESIS.read_text()


def number(value):
    """'4.15 nH' -> 4.15e-9; '0.835' -> 0.835; LaTeX unit wrappers are dropped."""
    v = re.sub(r"\\(text|mathrm)\{([^}]*)\}", r"\2", value).replace("\\", "").replace("$", "")
    v = v.replace("\u03bc", "u").replace("mu ", "u").replace(" ", "")
    m = re.fullmatch(r"([-+]?\d+(?:\.\d+)?)([A-Za-z]*)", v)
    if not m or m.group(2) not in UNITS:
        raise ThesisError(f"thesis: cannot read the figure '{value}'")
    return float(m.group(1)) * UNITS[m.group(2)]


def table(caption):
    """Rows (parameter -> value text) of the markdown table under the line starting with caption."""
    lines = text().splitlines()
    try:
        start = next(i for i, ln in enumerate(lines) if ln.startswith(caption + ":"))
    except StopIteration:
        raise ThesisError(f"thesis: no '{caption}'") from None
    rows = {}
    for ln in lines[start + 1:]:
        if rows and not ln.startswith("|"):
            break
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) >= 2 and cells[0] and cells[1] and not set(cells[1]) <= set("-"):
            rows[cells[0]] = cells[1]
    return rows


def find(pattern):
    """First match group of a regular expression in the thesis text."""
    m = re.search(pattern, text())
    if not m:
        raise ThesisError(f"thesis: no match for {pattern!r}")
    return m.group(1)
