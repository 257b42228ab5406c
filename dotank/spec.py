"""Load and validate the specification table (specs/dco.toml)."""
import tomllib
from pathlib import Path

SPEC = Path(__file__).resolve().parent.parent / "specs" / "dco.toml"
FIELDS = ("id", "kind", "text", "brief", "unit", "direction", "corners")
DIRECTIONS = ("min", "max", "cover")
CORNER_KEYS = ("mos", "hbt", "cap", "res", "dio", "temp", "rc")


class SpecError(ValueError):
    """A malformed specification table; the message is one line naming the row."""


def load(path=SPEC):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"spec: no specification table at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise SpecError(f"spec: {path.name} is not valid TOML: {err}") from None
    corners = data.get("corners") or {}
    for name, c in corners.items():
        missing = [k for k in CORNER_KEYS if k not in c]
        if missing:
            raise SpecError(f"spec: corner '{name}' lacks {', '.join(missing)}")
    rows, seen = [], set()
    for i, row in enumerate(data.get("row", []), 1):
        rows.append(_check_row(row, i, corners, seen))
    if not rows:
        raise SpecError("spec: the table has no rows")
    ids = {r["id"] for r in rows}
    open_rows = []
    for entry in data.get("open", []):
        rid = entry.get("row")
        if rid not in ids:
            raise SpecError(f"spec: open-figures entry names unknown row '{rid}'")
        if not entry.get("reason"):
            raise SpecError(f"spec: open-figures entry '{rid}' has no reason")
        if entry.get("view") not in (None, "pre", "post"):
            raise SpecError(f"spec: open-figures entry '{rid}' names unknown view '{entry.get('view')}'")
        open_rows.append(entry)
    ext = data.get("extraction") or {}
    for name, c in corners.items():
        if c["rc"] != ext.get("rc"):
            raise SpecError(f"spec: corner '{name}' pairs with RC '{c['rc']}', the extraction has '{ext.get('rc')}'")
    return dict(supply=data.get("supply"), corners=corners, rows=rows, open=open_rows, extraction=ext)


def _check_row(row, i, corners, seen):
    rid = row.get("id", f"#{i}")
    where = f"spec: row '{rid}'"
    for f in FIELDS:
        if f not in row:
            raise SpecError(f"{where} lacks field '{f}'")
    if rid in seen:
        raise SpecError(f"{where} appears twice")
    seen.add(rid)
    if row["kind"] not in ("binding", "stretch"):
        raise SpecError(f"{where} has kind '{row['kind']}' (binding or stretch)")
    if row["direction"] not in DIRECTIONS:
        raise SpecError(f"{where} has direction '{row['direction']}' (min, max or cover)")
    if row["kind"] == "binding" and "limit" not in row:
        raise SpecError(f"{where} is binding but has no limit")
    if "limit" in row:
        _check_limit(row["limit"], row["direction"], where)
    unknown = [c for c in row["corners"] if c not in corners]
    if unknown or not row["corners"]:
        raise SpecError(f"{where} names unknown corners {unknown or '(none)'}")
    if "revision" in row:
        raise SpecError(f"{where} has a revision: a limit never changes")
    return row


def _check_limit(limit, direction, where):
    if direction == "cover":
        ok = isinstance(limit, list) and len(limit) == 2 and all(isinstance(x, (int, float)) for x in limit) \
            and limit[0] < limit[1]
    else:
        ok = isinstance(limit, (int, float)) and not isinstance(limit, bool)
    if not ok:
        raise SpecError(f"{where} has a malformed limit {limit!r}")


def limit(row):
    """The row's limit (None for a stretch row printed only)."""
    return row.get("limit")
