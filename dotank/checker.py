"""Hold every measured figure against the specification table; datasheet and open-figures list."""
import math

from dotank import spec as specmod

NOT_STARTED = 0.1   # steady amplitude below this share of the amplitude limit: the core never started


def figures(sim, amp_limit_mv):
    """Spec figures for one view at one corner from the bench results {tran: {code: ...}, ac: {...}}."""
    tran = sim["tran"]
    def get(tag, key):
        return tran.get(tag, {}).get(key, math.nan)
    codes = sorted(tran)
    amp = {c: get(c, "amp") * 1e3 for c in codes}
    fig = {}
    fig["amplitude"] = min(amp.values())
    fig["core_current"] = max(get(c, "icore") * 1e3 for c in codes)
    started = {c: amp[c] >= NOT_STARTED * amp_limit_mv for c in codes}
    fig["startup"] = max(get(c, "t90") * 1e9 if started[c] else math.inf for c in codes)
    fig["vce_peak"] = max(max(get(c, "vce1max"), get(c, "vce2max")) for c in codes)
    freq = {c: get(c, "freq") / 1e9 if started[c] else math.nan for c in codes}
    bands = {}
    for cc in sorted({c[0] for c in codes}):
        fs = [freq[c] for c in codes if c[0] == cc]
        bands[cc] = (min(fs), max(fs))
    fig["coverage"] = bands
    fig["mc_steps"] = mc_steps(sim.get("mc", {}))
    # the mismatch samples (fine unit off, coarse on: the worst code) are held to the same rows
    fig["mc_amp"] = mc_series(sim.get("mc", {}), "mcamp", 1e3)
    fig["mc_icore"] = mc_series(sim.get("mc", {}), "mcicore", 1e3)
    fig["amplitude"] = min([fig["amplitude"]] + fig["mc_amp"])
    fig["core_current"] = max([fig["core_current"]] + fig["mc_icore"])
    # The fine_step row is held over the full unary fine bank; the spine has one unit: not measured.
    fig["fine_step"] = None
    fig["freq"] = freq
    ac = sim.get("ac", {})
    fig["loop_gain"] = min((v.get("loopgain", math.nan) for v in ac.values()), default=math.nan)
    return fig


def mc_steps(mc):
    """Fine steps (MHz) of every Monte Carlo sample, in seed order."""
    steps = []
    for seed in sorted(mc):
        r = mc[seed]
        k = 0
        while f"mcf0_{k}" in r:
            steps.append((r[f"mcf0_{k}"] - r.get(f"mcf1_{k}", math.nan)) / 1e6)
            k += 1
    return steps


def mc_series(mc, key, scale):
    """One figure of every Monte Carlo sample (key_0, key_1, ... of each seed), in seed order."""
    out = []
    for seed in sorted(mc):
        k = 0
        while f"{key}_{k}" in mc[seed]:
            out.append(mc[seed][f"{key}_{k}"] * scale)
            k += 1
    return out


def judge(row, value):
    """(met, margin) of one figure against one row's limit in force."""
    lim = specmod.limit(row)
    d = row["direction"]
    if lim is None:
        return None, None
    if d == "cover":
        lo, hi = lim
        best = max(((min(hi, b[1]) - max(lo, b[0])) - (hi - lo) for b in value.values()
                    if not any(map(math.isnan, b))), default=-math.inf)
        return best >= 0, best                          # GHz of band to spare (<0: left uncovered)
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return False, math.nan
    margin = (value - lim) if d == "min" else (lim - value)
    return margin >= 0, margin


def evaluate(spec, results):
    """results: {view: {corner: figures}} -> list of row verdicts."""
    out = []
    for row in spec["rows"]:
        cells = []
        for view, corners in results.items():
            for c in row["corners"]:
                fig = corners.get(c)
                value = None if fig is None else fig.get(row["id"])
                met, margin = judge(row, value) if value is not None else (None, None)
                cells.append(dict(view=view, corner=c, value=value, met=met, margin=margin))
        measured = [x for x in cells if x["value"] is not None]
        met_all = bool(measured) and all(x["met"] for x in measured) and len(measured) == len(cells)
        out.append(dict(row=row, cells=cells, met=met_all if row.get("limit") is not None else None))
    return out


def gate(spec, verdicts):
    """Return (open_list_lines, failures). Binding rows unmet and not listed fail; listed rows met fail too."""
    listed = {e["row"]: e["reason"] for e in spec["open"]}
    open_lines, failures = [], []
    for v in verdicts:
        rid, row = v["row"]["id"], v["row"]
        if row["kind"] != "binding":
            continue
        if rid in listed:
            if v["met"]:
                failures.append(f"{rid}: met now, take it off the open-figures list")
            else:
                open_lines.append(f"{rid}: {row['brief']} -- {listed[rid]}")
        elif not v["met"]:
            bad = [f"{c['view']}/{c['corner']}={fmt(c['value'])}" for c in v["cells"] if not c["met"]]
            failures.append(f"{rid}: misses {row['brief']} at {', '.join(bad)}")
    return open_lines, failures


def fmt(value):
    if value is None:
        return "not measured"
    if isinstance(value, dict):
        return " ".join(f"c{k}:{a:.3f}-{b:.3f}" for k, (a, b) in sorted(value.items()))
    if isinstance(value, float) and math.isinf(value):
        return "never"
    return f"{value:.4g}"


def datasheet(spec, verdicts, open_lines, extra=""):
    """Markdown datasheet: figure, limit and margin per row, view and corner."""
    lines = ["# dco_core_spine datasheet", "",
             "Generated by `make all` (dotank/checker.py) from the benches in benches/ against "
             "specs/dco.toml. Views: pre = schematic netlist, post = R and C extracted layout.", "",
             "| row | kind | brief | limit | unit | view | corner | figure | margin | met |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for v in verdicts:
        row = v["row"]
        lim = specmod.limit(row)
        limtxt = "printed only" if lim is None else (f"{lim[0]}-{lim[1]}" if isinstance(lim, list) else f"{lim}")
        if row["revision"]:
            limtxt += f" (brief: {row['limit']})"
        for c in v["cells"]:
            met = "" if c["met"] is None else ("yes" if c["met"] else "NO")
            margin = "" if c["margin"] is None else fmt(c["margin"])
            lines.append(f"| {row['id']} | {row['kind']} | {row['brief']} | {limtxt} | {row['unit']} | "
                         f"{c['view']} | {c['corner']} | {fmt(c['value'])} | {margin} | {met} |")
    lines += ["", "## Open-figures list", ""]
    lines += [f"- {x}" for x in open_lines] or ["- (empty)"]
    if extra:
        lines += ["", extra]
    return "\n".join(lines) + "\n"
