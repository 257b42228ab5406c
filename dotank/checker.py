"""Hold every measured figure against the specification table; datasheet and open-figures list."""
import math
import statistics

from dotank import core, design, spec as specmod
from dotank.benches import PUSH

NOT_STARTED = 0.1   # steady amplitude below this share of the amplitude limit: the core never started


def figures(sim, sz, amp_limit_mv):
    """Spec figures of one view at one corner from its bench results (dotank.core.run)."""
    tran = sim.get("tran", {})
    def get(t, key):
        return tran.get(t, {}).get(key, math.nan)
    def started(t):
        return get(t, "amp") * 1e3 >= NOT_STARTED * amp_limit_mv
    cc = sim["coarse"]
    use = [core.tag(c) for c in core.codes_in_use(sz, cc)]
    fig = dict(codes=use)
    fig["amplitude"] = min(get(t, "amp") * 1e3 for t in use)
    fig["core_current"] = max(get(t, "icore") * 1e3 for t in use)
    fig["startup"] = max(get(t, "t90") * 1e9 if started(t) else math.inf for t in use)
    fig["vce_peak"] = max(max(get(t, "vce1max"), get(t, "vce2max")) for t in use)
    fig["freq"] = {t: get(t, "freq") / 1e9 if started(t) else math.nan for t in tran}
    loop = sim.get("loop", {})
    lg = [loop.get(t, {}).get("loopgain", math.nan) for t in use]
    fig["loop_gain"] = math.nan if not lg or any(map(math.isnan, lg)) else min(lg)
    nf = sz["fine"]["units"]
    lo, hi = fig["freq"][core.tag((cc, nf))], fig["freq"][core.tag((cc, 0))]
    fig["coverage"] = {str(cc): (lo, hi)}
    tune = sim["tune"]
    fig["freq_ac"] = {t: tune[t][0] / 1e9 for t in use}
    steps = [s / 1e6 for s in core.fine_steps([tune[core.tag((cc, k))][0] for k in range(nf + 1)])]
    fig["steps_ac"] = steps
    mc = sim.get("mc_ac", [])
    fig["mc_steps"] = [[s / 1e6 for s in core.fine_steps(sample)] for sample in mc]
    every = steps + [s for sample in fig["mc_steps"] for s in sample]
    fig["fine_step"] = (min(every), max(every))
    fig["step_tran"] = (get(core.tag((cc, 0)), "freq") - get(core.tag((cc, 1)), "freq")) / 1e6
    fig["extremes"] = {t: tune[t][0] / 1e9 for t in map(core.tag, core.extremes(sz))}   # AC, printed only
    if sim.get("push"):
        f_lo, f_hi = (sim["push"][s].get("freq", math.nan) for s in ("lo", "hi"))
        fig["pushing"] = (f_hi - f_lo) / (2 * PUSH * design.VDD) / 1e6          # MHz/V
    mct = sim.get("mc_tran")
    if mct:
        fig["mc"] = mc_stats(mct)
        st = fig["mc"]
        fig["amplitude"] = min([fig["amplitude"]] + [min(st[c]["amp"]) for c in st] + [st[c]["amp_lo3"] for c in st])
        fig["core_current"] = max([fig["core_current"]] + [max(st[c]["icore"]) for c in st]
                                  + [st[c]["icore_hi3"] for c in st])
    return fig


def mc_stats(mct):
    """Amplitude (mV) and core current (mA) of every Monte Carlo sample per code in use ('off': fine
    bank off, 'on': on; a code the run left out is not reported), in seed order, with mean and sigma
    and the 3-sigma edge toward the limit."""
    out = {}
    for c in ("off", "on"):
        amp = [v * 1e3 for seed in sorted(mct, key=int) for v in _series(mct[seed], f"mcamp{c}")]
        cur = [v * 1e3 for seed in sorted(mct, key=int) for v in _series(mct[seed], f"mcicore{c}")]
        if c == "on" and not amp and not cur:
            continue
        if len(amp) < 2 or len(cur) < 2:
            amp, cur = amp + [math.nan] * 2, cur + [math.nan] * 2
        st = dict(amp=amp, icore=cur, n=len(amp), amp_mean=statistics.mean(amp), amp_sigma=statistics.stdev(amp),
                  icore_mean=statistics.mean(cur), icore_sigma=statistics.stdev(cur))
        st["amp_lo3"] = st["amp_mean"] - 3 * st["amp_sigma"]
        st["icore_hi3"] = st["icore_mean"] + 3 * st["icore_sigma"]
        out[c] = st
    return out


def _series(r, key):
    out, k = [], 0
    while f"{key}_{k}" in r:
        out.append(r[f"{key}_{k}"])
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
        best = max((min(lo - b[0], b[1] - hi) for b in value.values()
                    if not any(map(math.isnan, b))), default=-math.inf)
        return best >= 0, best                          # GHz to spare at the worse band edge (<0: uncovered)
    if isinstance(value, tuple):                        # (smallest, largest) step: each in (0, limit]
        lo, hi = value
        if any(map(math.isnan, value)):
            return False, math.nan
        margin = min(lim - hi, lo) if d == "max" else value[0] - lim
        return lo > 0 and margin >= 0, margin
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return False, math.nan
    margin = (value - lim) if d == "min" else (lim - value)
    return margin >= 0, margin


def evaluate(spec, results, rows=None):
    """results: {view: {corner: figures}} -> list of row verdicts (of the rows named, default all)."""
    out = []
    for row in spec["rows"]:
        if rows is not None and row["id"] not in rows:
            continue
        cells = []
        for view, corners in results.items():
            for c in row["corners"]:
                fig = corners.get(c)
                if fig is not None and "failed" in fig:      # the view's run failed: a miss, with its reason
                    cells.append(dict(view=view, corner=c, value=None, met=False, margin=None, why=fig["failed"]))
                    continue
                value = None if fig is None else fig.get(row["id"])
                met, margin = judge(row, value) if value is not None else (None, None)
                cells.append(dict(view=view, corner=c, value=value, met=met, margin=margin))
        measured = [x for x in cells if x["value"] is not None]
        met_all = bool(measured) and all(x["met"] for x in measured) and len(measured) == len(cells)
        out.append(dict(row=row, cells=cells, met=met_all if row.get("limit") is not None else None))
    return out


def gate(verdicts, open_entries, measured_only=False):
    """Return (open_list_lines, failures). A binding row's cells that miss (or were not measured) fail
    unless the open-figures list names that row (for that view, or for every view); a listed row whose
    listed cells are all met fails too: it must come off the list. measured_only (a case that runs some
    steps or corners): only the cells it measured and missed fail."""
    open_lines, failures = [], []
    for v in verdicts:
        rid, row = v["row"]["id"], v["row"]
        if row["kind"] != "binding":
            continue
        entries = [e for e in open_entries if e["row"] == rid]
        def listed(cell):
            return next((e for e in entries if e.get("view") in (None, cell["view"])), None)
        for e in entries:
            cells = [c for c in v["cells"] if listed(c) is e]
            if cells and all(c["met"] for c in cells):
                failures.append(f"{rid}{'/' + e['view'] if e.get('view') else ''}: met now, take it off the open-figures list")
            else:
                open_lines.append(f"{rid}{' (' + e['view'] + ')' if e.get('view') else ''}: {row['brief']} -- {e['reason']}")
        bad = [c for c in v["cells"] if (c["met"] is False if measured_only else not c["met"]) and listed(c) is None]
        if bad:
            failures.append(f"{rid}: misses {row['brief']} at "
                            + ", ".join(f"{c['view']}/{c['corner']}="
                                        + (f"not measured ({c['why']})" if c.get("why") else fmt(c["value"]))
                                        for c in bad))
    return open_lines, failures


def fmt(value):
    if value is None:
        return "not measured"
    if isinstance(value, dict):
        return " ".join(f"c{k}:{a:.4f}-{b:.4f}" for k, (a, b) in sorted(value.items()))
    if isinstance(value, tuple):
        return f"{value[0]:.3f}-{value[1]:.3f}"
    if isinstance(value, float) and math.isinf(value):
        return "never"
    return f"{value:.4g}"


def margin_pct(row, margin):
    """Margin as a share of the limit (of the band width for coverage), in %."""
    lim = specmod.limit(row)
    if margin is None or lim is None or isinstance(margin, str) or math.isnan(margin):
        return ""
    ref = (lim[1] - lim[0]) if isinstance(lim, list) else abs(lim)
    return f"{100 * margin / ref:.0f} %"


def datasheet(spec, verdicts, open_lines, extra="", cell="dco_core"):
    """Markdown datasheet: figure, limit and margin per row, view and corner."""
    lines = [f"# {cell} datasheet", "",
             "Generated by `make all` (dotank/checker.py) from the benches in benches/ against "
             "specs/dco.toml. Views: pre = schematic netlist, post = R and C extracted layout.", "",
             "| row | kind | brief | limit | unit | view | corner | figure | margin | margin % | met |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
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
                         f"{c['view']} | {c['corner']} | {fmt(c['value']) if not c.get('why') else 'not measured'} | {margin} | "
                         f"{margin_pct(row, c['margin'])} | {met} |")
    lines += ["", "## Open-figures list", ""]
    lines += [f"- {x}" for x in open_lines] or ["- (empty)"]
    if extra:
        lines += ["", extra]
    return "\n".join(lines) + "\n"
