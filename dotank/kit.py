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
