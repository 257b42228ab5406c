"""Hold every measured figure against the specification table; datasheet and open-figures list."""
import math
import statistics

from dotank import core, design, spec as specmod
from dotank.benches import PUSH

NOT_STARTED = 0.1   # steady amplitude below this share of the amplitude limit: the core never started
GROW_MAX = core.GROW_MAX   # a run whose envelope moves more between the halves of its window has not
                           # settled: its start-up (and every steady figure) is not measured


class Missing(str):
    """A figure that was not measured: a run that failed or did not settle, a measure that is missing or
    NaN, a Monte Carlo sample that is missing. A miss of its row, printed as 'not measured: <what>'."""


def missing(v):
    return v is None or isinstance(v, str) or (isinstance(v, float) and math.isnan(v))


def worst(pick, items):
    """(value, label) of pick (min or max) over items [(label, value)]; Missing naming every missing item
    when one is missing (Python's min and max keep or drop a NaN by its place in the list)."""
    gone = [v if isinstance(v, Missing) else f"{w}" for w, v in items if missing(v)]
    if gone or not items:
        return Missing("; ".join(gone) or "nothing measured"), None
    label, value = pick(items, key=lambda x: x[1])
    return value, label


def least(items):
    return worst(min, items)


def greatest(items):
    return worst(max, items)


def run_value(runs, key, what, measure, scale=1.0, div=1.0):
    """One measure of one run (runs: {key: measures}) in the spec's unit, or Missing naming it."""
    r = runs.get(key)
    if r is None:
        return Missing(f"{what}: no run")
    if r.get("failed"):
        return Missing(f"{what}: {r['failed']}")
    v = r.get(measure)
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return Missing(f"{what}: no {measure}")
    return v * scale / div


def unsettled(tran, t):
    """Missing when the start-up run t has not settled (its envelope grows or falls by more than GROW_MAX
    between the two halves of its window) or its halves were not measured; else None."""
    for k in ("amp1", "amp2"):
        a = run_value(tran, t, f"tran {t}", k)
        if missing(a):
            return a
    g = core.growth(tran[t])
    if not abs(g) <= GROW_MAX:
        return Missing(f"tran {t}: not settled, the envelope moves {100 * g:+.2f} % over the last half of "
                       "the window (start-up not placed)")
    return None


def figures(sim, sz, amp_limit_mv):
    """Spec figures of one view at one corner from its bench results (dotank.core.run). A figure that
    was not measured is Missing; fig['at'] names the item each worst-of figure comes from."""
    tran = sim.get("tran", {})

    def steady(t, key, scale, div=1.0):        # a steady-state figure of a started, settled run
        return unsettled(tran, t) or run_value(tran, t, f"tran {t}", key, scale, div)

    def started(t):                            # True, False or Missing
        a = run_value(tran, t, f"tran {t}", "amp", 1e3)
        return a if missing(a) else a >= NOT_STARTED * amp_limit_mv

    def t90(t):
        s = started(t)
        if missing(s):
            return s
        return steady(t, "t90", 1e9) if s else math.inf

    def freq(t):
        s = started(t)
        if missing(s):
            return s
        return steady(t, "freq", 1.0, 1e9) if s else math.nan     # not oscillating: no frequency

    cc = sim["coarse"]
    use = [core.tag(c) for c in core.codes_in_use(sz, cc)]
    fig = dict(codes=use, at={})

    def put(row, pair):
        fig[row], fig["at"][row] = pair
    put("amplitude", least([(f"tran {t}", steady(t, "amp", 1e3)) for t in use]))
    put("core_current", greatest([(f"tran {t}", steady(t, "icore", 1e3)) for t in use]))
    put("startup", greatest([(f"tran {t}", t90(t)) for t in use]))
    put("vce_peak", greatest([(f"tran {t} q{k}", run_value(tran, t, f"tran {t}", f"vce{k}max"))
                              for t in use for k in (1, 2)]))
    fig["freq"] = {t: freq(t) for t in tran}
    put("loop_gain", least([(f"loop {t}", run_value(sim.get("loop", {}), t, f"loop {t}", "loopgain")) for t in use]))
    nf = sz["fine"]["units"]
    lo, hi = fig["freq"].get(core.tag((cc, nf)), Missing("no run")), fig["freq"].get(core.tag((cc, 0)), Missing("no run"))
    gone = [v for v in (lo, hi) if isinstance(v, str)]
    fig["coverage"] = Missing("; ".join(gone)) if gone else {str(cc): (lo, hi)}
    tune = sim["tune"]
    fig["freq_ac"] = {t: tune[t][0] / 1e9 for t in use if t in tune}
    res = [tune.get(core.tag((cc, k)), (math.nan,))[0] for k in range(nf + 1)]
    steps = [s / 1e6 for s in core.fine_steps(res)]
    fig["steps_ac"] = steps
    items = [(f"AC step {k}-{k + 1}", v) for k, v in enumerate(steps)]
    no_res = [k for k, f in enumerate(res) if missing(f)]
    mc = sim.get("mc_ac", [])
    fig["mc_steps"] = [[s / 1e6 for s in core.fine_steps(sample)] for sample in mc]
    items += [(f"MC sample {i} step {k}-{k + 1}", v) for i, smp in enumerate(fig["mc_steps"]) for k, v in enumerate(smp)]
    plan = sim.get("mc_plan", {})
    short = plan.get("ac") is not None and len(mc) != plan["ac"]
    if no_res or short:
        fig["fine_step"] = Missing("; ".join(
            ([f"AC resonance at fine count {', '.join(map(str, no_res))} not found"] if no_res else [])
            + ([f"Monte Carlo of the fine steps: {len(mc)} of {plan['ac']} samples"
                 + (f" ({'; '.join(plan['why'])})" if plan.get("why") else "")] if short else [])))
        fig["at"]["fine_step"] = None
    else:
        (small, a), (big, b) = least(items), greatest(items)
        fig["fine_step"] = Missing(small if missing(small) else big) if missing(small) or missing(big) else (small, big)
        fig["at"]["fine_step"] = f"smallest {a}, largest {b}"
    fig["step_tran"] = _num(run_value(tran, core.tag((cc, 0)), "", "freq")) / 1e6 \
        - _num(run_value(tran, core.tag((cc, 1)), "", "freq")) / 1e6
    fig["extremes"] = {t: tune[t][0] / 1e9 for t in map(core.tag, core.extremes(sz)) if t in tune}   # AC, printed only
    if "push" in sim:
        f_lo, f_hi = (run_value(sim["push"], s, f"push {s}", "freq") for s in ("lo", "hi"))
        gone = [v for v in (f_lo, f_hi) if missing(v)]
        fig["pushing"] = Missing("; ".join(gone)) if gone else (f_hi - f_lo) / (2 * PUSH * sim["vdd"]) / 1e6   # MHz/V
    if sim.get("mc_tran") is not None or plan.get("tran"):
        st = mc_stats(sim.get("mc_tran") or {}, plan.get("tran"))
        if isinstance(st, Missing):
            put("amplitude", (st, None))
            put("core_current", (st, None))
            fig["mc"] = {}
        else:
            fig["mc"] = st
            put("amplitude", least([(fig["at"]["amplitude"], fig["amplitude"])]
                                   + [(f"MC {c} {lab}", v) for c in st for lab, v in st[c]["amp_items"]]
                                   + [(f"MC {c} mean - 3 sigma", st[c]["amp_lo3"]) for c in st]))
            put("core_current", greatest([(fig["at"]["core_current"], fig["core_current"])]
                                         + [(f"MC {c} {lab}", v) for c in st for lab, v in st[c]["icore_items"]]
                                         + [(f"MC {c} mean + 3 sigma", st[c]["icore_hi3"]) for c in st]))
    return fig


def _num(v):
    return math.nan if missing(v) else v


def mc_stats(mct, plan=None):
    """Amplitude (mV) and core current (mA) of every Monte Carlo sample per code in use ('off': fine
    bank off, 'on': on), in seed order, with mean and sigma and the 3-sigma edge toward the limit.
    plan: {'seeds': [...], 'per_seed': n, 'codes': ['off', ...]}, what the run was to give (default: what
    mct holds, every code with samples); a seed, a sample or a code missing from it, or a value that is
    not a number, makes the whole result Missing naming what is missing."""
    if plan is None:
        seeds = sorted(mct, key=int)
        codes = [c for c in ("off", "on") if any(f"mcamp{c}_0" in mct[s] for s in seeds)]
        plan = dict(seeds=seeds, per_seed=None, codes=codes or ["off"])
    out, gone = {}, []
    for c in plan["codes"]:
        items = {"amp": [], "icore": []}
        for seed in plan["seeds"]:
            r = mct.get(str(seed))
            if r is None or r.get("failed"):
                gone.append(f"MC seed {seed}: {'no run' if r is None else r['failed']}")
                continue
            for key, scale in (("amp", 1e3), ("icore", 1e3)):
                got = _series(r, f"mc{key}{c}")
                n = plan["per_seed"] if plan["per_seed"] is not None else max(got, default=-1) + 1
                for k in range(n):
                    v = got.get(k)
                    if missing(v):
                        gone.append(f"MC seed {seed} sample {k} {key} ({c})")
                    else:
                        items[key].append((f"seed {seed} sample {k}", v * scale))
                extra = sorted(set(got) - set(range(n)))
                if extra:
                    gone.append(f"MC seed {seed}: samples {extra} past the {n} planned ({key}, {c})")
        if len(items["amp"]) < 2 or len(items["icore"]) < 2:
            gone.append(f"MC ({c}): fewer than 2 samples")
        if gone:
            continue
        amp, cur = [v for _, v in items["amp"]], [v for _, v in items["icore"]]
        st = dict(amp=amp, icore=cur, amp_items=items["amp"], icore_items=items["icore"], n=len(amp),
                  amp_mean=statistics.mean(amp), amp_sigma=statistics.stdev(amp),
                  icore_mean=statistics.mean(cur), icore_sigma=statistics.stdev(cur))
        st["amp_lo3"] = st["amp_mean"] - 3 * st["amp_sigma"]
        st["icore_hi3"] = st["icore_mean"] + 3 * st["icore_sigma"]
        out[c] = st
    return Missing("; ".join(gone)) if gone else out


def _series(r, key):
    """{sample index: value} of the keys key_0, key_1, ... in one Monte Carlo run's measures (gaps kept)."""
    out = {}
    for k, v in r.items():
        head, _, idx = k.rpartition("_")
        if head == key and idx.isdigit():
            out[int(idx)] = v
    return out


def judge(row, value):
    """(met, margin) of one figure against one row's limit in force."""
    lim = specmod.limit(row)
    d = row["direction"]
    if lim is None:
        return None, None
    if isinstance(value, str):                          # not measured (Missing, or read back from JSON)
        return False, None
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


def evaluate(spec, results, rows=None, full=False, corners=None):
    """results: {view: {corner: figures}} -> list of row verdicts (of the rows named, default all), in the
    views each row is measured in, at the row's corners (of corners, the run's, where given: a run of
    some corners is judged at those). full (the reference's long form): a row's Monte Carlo (its mc) must
    have run its samples at its corners; a cell short of them is not met (cell['short'] says by how much)."""
    out, ran = [], corners
    for row in spec["rows"]:
        if rows is not None and row["id"] not in rows:
            continue
        cells = []
        for view, corners in results.items():
            if "views" in row and view not in row["views"]:       # a row measured in some views only
                continue
            judged = {c: f for c, f in corners.items() if ran is None or c in ran}
            need = mc_corners(row, judged) if full and "mc" in row else set()
            for c in row["corners"]:
                if ran is not None and c not in ran:
                    continue
                fig = corners.get(c)
                if fig is not None and "failed" in fig:      # the view's run failed: a miss, with its reason
                    cells.append(dict(view=view, corner=c, value=None, met=False, margin=None, why=fig["failed"]))
                    continue
                value = None if fig is None else fig.get(row["id"])
                met, margin = judge(row, value) if value is not None else (None, None)
                cell = dict(view=view, corner=c, value=value, met=met, margin=margin)
                if c in need and value is not None:
                    short = mc_short(row, fig)
                    if short:
                        cell.update(met=False, short=short, value_met=met)
                cells.append(cell)
        measured = [x for x in cells if x["value"] is not None]
        met_all = bool(measured) and all(x["met"] for x in measured) and len(measured) == len(cells)
        out.append(dict(row=row, cells=cells, met=met_all if row.get("limit") is not None else None))
    return out


def largest_step_corner(corners):
    """The corner (of {corner: figures}) whose AC fine steps hold the largest step; a corner with a step
    not found (NaN) or no steps counts as largest; on a tie the first."""
    def big(c):
        steps = corners[c].get("steps_ac") or [math.nan]
        return math.inf if any(missing(x) for x in steps) else max(steps)
    return max(corners, key=big) if corners else None


def mc_corners(row, corners):
    """The corners of one view ({corner: figures}) where the row asks for its Monte Carlo."""
    ok = {c: f for c, f in corners.items() if "failed" not in f}
    return {largest_step_corner(ok) if c == specmod.LARGEST_STEP else c for c in row["mc"]["corners"]}


def mc_short(row, fig):
    """None when the corner's figures hold the row's Monte Carlo samples (fine_step: samples of the fine
    steps; amplitude and core current: samples with the fine bank off and on); else one line."""
    n = row["mc"]["samples"]
    if row["id"] == "fine_step":
        got = {"": len(fig.get("mc_steps") or [])}
    else:
        st = fig.get("mc") or {}
        got = {f" (fine bank {c})": st[c]["n"] if isinstance(st.get(c), dict) else 0 for c in ("off", "on")}
    bad = [f"{k} samples{w}" for w, k in got.items() if k < n]
    return f"Monte Carlo of {', '.join(bad)}; the row asks {n}" if bad else None


def gate(verdicts, open_entries, measured_only=False):
    """Return (open_list_lines, failures). A binding row's cells that miss (or were not measured) fail
    unless the open-figures list names that row (for that view, or for every view); a stretch row's cells
    that were not measured fail the same way (a stretch row is measured and printed). A listed row whose
    listed cells are all met (a stretch row: all measured) fails too: it must come off the list.
    An entry with only = "mc" holds only cells whose figure meets the limit but whose Monte Carlo is
    short. measured_only (a case, a known-bad copy that runs some steps or corners): every binding cell
    it measured and missed fails, listed or not, and nothing listed is asked to come off."""
    open_lines, failures = [], []
    for v in verdicts:
        rid, row = v["row"]["id"], v["row"]
        binding = row["kind"] == "binding"
        if not binding and measured_only:
            continue

        def fine(cell):            # met (binding) or measured (stretch)
            return cell["met"] if binding else (cell["value"] is not None and not missing(cell["value"]))
        entries = [e for e in open_entries if e["row"] == rid]

        def entry(cell):
            return next((e for e in entries if e.get("view") in (None, cell["view"])), None)

        def listed(cell):          # the entry that holds this cell, if one does
            e = entry(cell)
            if measured_only or (e and e.get("only") == "mc" and not (cell.get("short") and cell.get("value_met"))):
                return None
            return e
        for e in entries:
            cells = [c for c in v["cells"] if entry(c) is e]
            if cells and all(fine(c) for c in cells) and not measured_only:
                failures.append(f"{rid}{'/' + e['view'] if e.get('view') else ''}: "
                                f"{'met' if binding else 'measured'} now, take it off the open-figures list")
            else:
                open_lines.append(f"{rid}{' (' + e['view'] + ')' if e.get('view') else ''}: {row['spec']} -- {e['reason']}")
        bad = [c for c in v["cells"] if (c["met"] is False if measured_only else not fine(c)) and listed(c) is None]
        if bad:
            failures.append(f"{rid}: {'misses' if binding else 'not measured:'} {row['spec']} at "
                            + ", ".join(f"{c['view']}/{c['corner']}=" + cell_text(c) for c in bad))
    return open_lines, failures


def cell_text(c):
    """A cell's figure as the gate prints it."""
    if c.get("why"):
        return f"not measured ({c['why']})"
    return fmt(c["value"]) + (f" ({c['short']})" if c.get("short") else "")


def fmt(value):
    if value is None:
        return "not measured"
    if isinstance(value, str):
        return f"not measured: {value}"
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


def datasheet(spec, verdicts, open_lines, extra="", cell="dco_core", run=""):
    """Markdown datasheet: figure, limit and margin per row, view and corner; run names the run."""
    lines = [f"# {cell} datasheet", "",
             "Generated by `make all` (dotank/checker.py) from the benches in benches/ against "
             "specs/dco.toml. Views: pre = schematic netlist, post = R and C extracted layout. "
             "MC short: the figure meets the limit but the row's Monte Carlo was not run in full there.", "",
             *([f"Run: {run}", ""] if run else []),
             "| row | kind | specification | limit | unit | view | corner | figure | margin | margin % | met |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for v in verdicts:
        row = v["row"]
        lim = specmod.limit(row)
        limtxt = "printed only" if lim is None else (f"{lim[0]}-{lim[1]}" if isinstance(lim, list) else f"{lim}")
        for c in v["cells"]:
            met = "" if c["met"] is None else ("yes" if c["met"] else ("MC short" if c.get("value_met") else "NO"))
            margin = "" if c["margin"] is None else fmt(c["margin"])
            figure = "not measured" if c.get("why") else fmt(c["value"]) + (f" ({c['short']})" if c.get("short") else "")
            lines.append(f"| {row['id']} | {row['kind']} | {row['spec']} | {limtxt} | {row['unit']} | "
                         f"{c['view']} | {c['corner']} | {figure} | {margin} | "
                         f"{margin_pct(row, c['margin'])} | {met} |")
    lines += ["", "## Open-figures list", "",
              f"This block's entries (specs/dco.toml [[open]]); what the project has not built at all stands in "
              f"specs/unbuilt.toml. CI prints both; no release while either holds an entry.", ""]
    lines += [f"- {x}" for x in open_lines] or ["- (empty)"]
    if extra:
        lines += ["", extra]
    return "\n".join(lines) + "\n"
