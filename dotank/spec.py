"""Load and validate the specification table (specs/dco.toml) and the list of what is not built yet
(specs/unbuilt.toml): together with the table's [[open]] entries, the open-figures list."""
import tomllib
from pathlib import Path

SPEC = Path(__file__).resolve().parent.parent / "specs" / "dco.toml"
UNBUILT = SPEC.parent / "unbuilt.toml"
FIELDS = ("id", "kind", "text", "spec", "unit", "direction", "corners")
OPTIONAL = ("limit", "views", "mc")      # a row holds these fields and no other
VIEWS = ("pre", "post")
LARGEST_STEP = "largest_step"       # in a row's mc corners: the view's corner with the largest fine step
UNBUILT_KINDS = ("lab", "block", "check", "row", "fault")
DIRECTIONS = ("min", "max", "cover")
CORNER_KEYS = ("mos", "hbt", "cap", "res", "dio", "temp", "vdd", "rc")


class SpecError(ValueError):
    """A malformed specification table; the message is one line naming the row."""


def _read(path, what, none):
    """The TOML file at path as a dict; SpecError in one line ('<what>: <none> at <path>', or not valid
    TOML) otherwise."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{what}: {none} at {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise SpecError(f"{what}: {path.name} is not valid TOML: {err}") from None


def load(path=SPEC):
    data = _read(path, "spec", "no specification table")
    corners = data.get("corners") or {}
    for name, c in corners.items():
        missing = [k for k in CORNER_KEYS if k not in c]
        if missing:
            raise SpecError(f"spec: corner '{name}' lacks {', '.join(missing)}")
        if not all(isinstance(c[k], (int, float)) and not isinstance(c[k], bool) for k in ("temp", "vdd")) or c["vdd"] <= 0:
            raise SpecError(f"spec: corner '{name}' has a malformed temp or vdd ({c['temp']!r}, {c['vdd']!r})")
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
        if entry.get("only") not in (None, "mc"):
            raise SpecError(f"spec: open-figures entry '{rid}' has only = '{entry.get('only')}' (mc or none)")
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
    unknown = sorted(set(row) - set(FIELDS) - set(OPTIONAL))
    if unknown:
        raise SpecError(f"{where} has unknown fields {unknown}")
    views = row.get("views", list(VIEWS))
    if not views or any(v not in VIEWS for v in views):
        raise SpecError(f"{where} names views {views} (pre, post)")
    if "mc" in row:
        mc = row["mc"]
        n, at = (mc.get("samples"), mc.get("corners")) if isinstance(mc, dict) else (None, None)
        if not isinstance(n, int) or isinstance(n, bool) or n < 2 or not at \
                or any(c not in corners and c != LARGEST_STEP for c in at):
            raise SpecError(f"{where} has a malformed mc {mc!r} (samples >= 2, corners of the table or {LARGEST_STEP})")
    return row


def _check_limit(limit, direction, where):
    if direction == "cover":
        ok = isinstance(limit, list) and len(limit) == 2 and all(isinstance(x, (int, float)) for x in limit) \
            and limit[0] < limit[1]
    else:
        ok = isinstance(limit, (int, float)) and not isinstance(limit, bool)
    if not ok:
        raise SpecError(f"{where} has a malformed limit {limit!r}")


def load_unbuilt(path=UNBUILT):
    """What the dotank brief asks for that is not built yet: [dict(kind, what, reason)]."""
    data = _read(path, "unbuilt", "no list")
    out = []
    for i, item in enumerate(data.get("item", []), 1):
        if set(item) != {"kind", "what", "reason"}:
            raise SpecError(f"unbuilt: item {i} has fields {sorted(item)} (kind, what, reason)")
        if item["kind"] not in UNBUILT_KINDS:
            raise SpecError(f"unbuilt: item {i} has kind '{item['kind']}' ({', '.join(UNBUILT_KINDS)})")
        if not all(isinstance(item[k], str) and item[k].strip() for k in ("what", "reason")):
            raise SpecError(f"unbuilt: item {i} has an empty what or reason")
        out.append(item)
    return out


def limit(row):
    """The row's limit (None for a stretch row printed only)."""
    return row.get("limit")
