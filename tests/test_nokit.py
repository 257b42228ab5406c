"""Without the kit, the project says 'nokit' and fails; it never passes silently."""
import subprocess
import sys
from pathlib import Path

import pytest

from dotank import kit

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("root", [None, "/nonexistent/pdk"])
def test_nokit_raised(monkeypatch, root):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", root)
    with pytest.raises(kit.NoKit, match="^nokit"):
        kit.kit_root()


def test_nokit_fails_the_test_run(tmp_path):
    """A pytest run of a kit test without the kit reports nokit and exits non-zero."""
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           str(ROOT / "tests" / "test_reference.py::test_drc_clean")],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    assert proc.returncode != 0
    assert "nokit" in proc.stdout
