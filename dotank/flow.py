"""The flow: netlist -> pre-layout benches -> layout -> DRC -> LVS -> RC extraction -> post-layout
benches -> checks against the spec table. One build folder per case (build/<case>), datasheet in it.

  python -m dotank.flow ref [--publish]     # the reference: dco_core (schematic) and dco_core_spine
                                            # (every step); --publish copies the datasheets to datasheet/
  python -m dotank.flow case tests/cases/X.toml
Exit code: 0 when the reference meets its spec (no miss, empty open-figures list), 1 when not, 2 on bad input.
"""
import json
import math
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dotank import checker, core, design, gen, kit, spec as specmod

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
DATASHEETS = ROOT / "datasheet"
STEPS = ("pre", "layout", "drc", "lvs", "post")
FAULTS = ("none", "open_msb_switch", "short_base", "cut_switch_spacing")
CHECKS = ("drc", "lvs", "tuning_word")
BLOCKS = {"dco_core": design.CORE, "dco_core_spine": design.SPINE}
LAID_OUT = ("dco_core_spine",)       # sizes with a layout; dco_core is laid out in the next issue
WORD_ROWS = ("coverage", "fine_step")  # rows of the tuning word: a size without a word (the spine) is not held to them
MSB_TOL = 0.25                       # spine: post-layout MSB step within 25 % of the schematic's


class CaseError(ValueError):
    """A malformed case file; one line naming the problem."""


REF = dict(name="ref", block="dco_core", description="reference DCO core", sizes={}, fault="none",
           steps=["pre"], corners=None, must_fail=[], mc=True)
SPINE = dict(REF, name="spine", block="dco_core_spine", description="the spine size, laid out and signed off",
             steps=list(STEPS), mc=False)
REFS = {"dco_core": REF, "dco_core_spine": SPINE}


def load_case(path):
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"case: no file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise CaseError(f"case {path.name}: not valid TOML: {err}") from None
    unknown = set(data) - set(REF)
    if unknown:
        raise CaseError(f"case {path.name}: unknown keys {sorted(unknown)}")
    case = dict(REF, name=path.stem, mc=False, **{k: v for k, v in data.items() if k in REF and k != "name"})
    if case["block"] not in BLOCKS:
        raise CaseError(f"case {path.name}: unknown block '{case['block']}' ({', '.join(BLOCKS)})")
    if case["fault"] not in FAULTS:
        raise CaseError(f"case {path.name}: unknown layout fault '{case['fault']}'")
    bad = [s for s in case["steps"] if s not in STEPS]
    if bad:
        raise CaseError(f"case {path.name}: unknown steps {bad}")
    if case["block"] not in LAID_OUT and set(case["steps"]) - {"pre"}:
        raise CaseError(f"case {path.name}: block {case['block']} has no layout yet (steps: pre only)")
    rows = {r["id"] for r in specmod.load()["rows"]}
    bad = [m for m in case["must_fail"] if m not in rows and m not in CHECKS]
    if bad or not case["must_fail"]:
        raise CaseError(f"case {path.name}: must_fail names unknown checks {bad or '(none)'}")
    try:
        gen.sizes_with(case["sizes"], BLOCKS[case["block"]])
    except (KeyError, TypeError, ValueError) as err:
        raise CaseError(f"case {path.name}: bad sizes: {err}") from None
    return case


class Progress:
    """One line per step: case, step i of n, elapsed time, what runs."""

    def __init__(self, name, total, out=print):
        self.name, self.total, self.i, self.t0, self.out = name, total, 0, time.monotonic(), out

    def __call__(self, what):
        self.i += 1
        m, s = divmod(int(time.monotonic() - self.t0), 60)
        self.out(f"[{self.name} {self.i}/{self.total} {m:02d}:{s:02d}] {what}", flush=True)


def n_steps(case, sz):
    per = {"pre": 2 if core.is_word(sz) else 1, "layout": 1, "drc": 1, "lvs": 1, "post": 2}
    n = sum(per[s] for s in case["steps"]) + 1                       # + the checks
    return n + (1 if wants_phase_noise(case) else 0)


def wants_phase_noise(case):
    return case["name"] == "ref" and "pre" in case["steps"]


def run_case(case, build=BUILD, out=print):
    kit.kit_root()
    sp = specmod.load()
    sz = gen.sizes_with(case["sizes"], BLOCKS[case["block"]])
    cell = sz["name"]
    corners = {k: v for k, v in sp["corners"].items() if case["corners"] is None or k in case["corners"]}
    amp_lim = specmod.limit(next(r for r in sp["rows"] if r["id"] == "amplitude"))
    d = Path(build) / case["name"]
    log = Progress(case["name"], n_steps(case, sz), out)
    net = gen.write(d / "netlist", sz)
    report = dict(case=case["name"], block=case["block"], cell=cell, views={}, drc=None, lvs=None,
                  phasenoise=None, coarse={})
    rc = None
    if "layout" in case["steps"]:     # first: the layout steps run beside the ngspice pool, not after it
        from dotank import layoutflow
        log(f"{cell}: layout (KLayout, SG13_dev PCells), fault {case['fault']}")
        gds = layoutflow.layout(d / "layout" / f"{cell}.gds", case["fault"])
        report["area_mm2"] = layoutflow.area_mm2(gds)
        if "drc" in case["steps"]:
            log(f"{cell}: DRC (kit deck)")
            report["drc"] = layoutflow.drc(gds, d / "drc")
        if "lvs" in case["steps"]:
            log(f"{cell}: LVS (kit deck)")
            report["lvs"] = layoutflow.lvs(gds, net.with_suffix(".cdl"), d / "lvs")
        if "post" in case["steps"]:
            log(f"{cell}: R and C extraction")
            rc = layoutflow.pex(gds, d / "pex")
    if "pre" in case["steps"]:
        sims = core.run(net, sz, corners, d / "sim_pre", mc=case["mc"], log=lambda w: log(f"{cell} pre: {w}"))
        (d / "sim_pre.json").write_text(json.dumps(sims, default=_json))
        report["seconds"] = dict(pre=ngspice_seconds(sims))
        report["views"]["pre"] = {c: checker.figures(s, sz, amp_lim) for c, s in sims.items()}
        report["coarse"] = {c: s.get("coarse") for c, s in sims.items()}
        report["shift"] = {c: s.get("shift") for c, s in sims.items()}
        if wants_phase_noise(case):
            log(f"{cell} pre: phase noise (ISF by charge injection, .noise) at tt")
            report["phasenoise"] = phase_noise(report["views"]["pre"], net, sz, sims, corners, d / "sim_pre")
    if rc is not None:
        sims = core.run(rc, sz, corners, d / "sim_post", mc=False, log=lambda w: log(f"{cell} post: {w}"))
        report.setdefault("seconds", {})["post"] = ngspice_seconds(sims)
        report["views"]["post"] = {c: checker.figures(s, sz, amp_lim) for c, s in sims.items()}
        if "tt" in report["views"]["post"]:
            report["views"]["post"]["tt"]["area"] = report["area_mm2"]
    if case["block"] not in LAID_OUT and case["name"] == "ref":
        report["views"]["post"] = {}          # no layout yet: every post-layout figure stands open
    log(f"{cell}: checks against specs/dco.toml")
    report["tuning_word"] = [] if core.is_word(sz) else tuning_word(report["views"])
    rows = None if core.is_word(sz) else [r["id"] for r in sp["rows"] if r["id"] not in WORD_ROWS]
    verdicts = checker.evaluate(sp, report["views"], rows)
    report["failed"] = failed_checks(report, verdicts)
    entries = sp["open"] if core.is_word(sz) else []
    report["open"], report["failures"] = checker.gate(verdicts, entries)
    report["verdicts"] = [dict(row=v["row"]["id"], kind=v["row"]["kind"], met=v["met"]) for v in verdicts]
    (d / "report.json").write_text(json.dumps(report, indent=1, default=_json))
    (d / "datasheet.md").write_text(checker.datasheet(sp, verdicts, report["open"], signoff_text(report, sz), cell))
    return report


def phase_noise(view, dut, sz, sims, corners, rundir):
    """Phase noise (stretch row, printed only) at tt and the coarse code of tt, fine bank off; schematic
    view (the ISF transients on the extracted netlist would take most of the CI budget)."""
    from dotank import phasenoise
    code = (sims["tt"].get("coarse", 0), 0)
    pn = phasenoise.measure(dut, corners["tt"], Path(rundir) / "phasenoise", sz, code)
    view["tt"]["phase_noise"] = pn["pn_dbc"]
    return pn


def _steps_msb(fig):
    f = fig["freq"]
    return ((f.get("0_0", math.nan) - f.get("1_0", math.nan)) * 1e3,
            (f.get("0_0", math.nan) - f.get("0_1", math.nan)) * 1e3)


def tuning_word(views):
    """Spine: each bit of its word must lower the frequency; post-layout MSB step within MSB_TOL of
    pre-layout (an opened MSB switch in layout takes the MSB's step away)."""
    problems = []
    for view, corners in views.items():
        for c, fig in corners.items():
            msb, lsb = _steps_msb(fig)
            if not msb > 0 or not lsb > 0:
                problems.append(f"{view}/{c}: MSB step {msb:.1f} MHz, fine step {lsb:.2f} MHz")
    if "pre" in views and "post" in views:
        for c in views["post"]:
            pre, post = _steps_msb(views["pre"][c])[0], _steps_msb(views["post"][c])[0]
            if not abs(post / pre - 1) <= MSB_TOL:
                problems.append(f"post/{c}: MSB step {post:.1f} MHz vs schematic {pre:.1f} MHz")
    return problems


def failed_checks(report, verdicts):
    """Names of every check this case fails (spec rows, DRC, LVS, tuning word). A row fails on a measured
    miss; a row this case did not measure (steps or corners left out) is not a failure of it."""
    failed = [v["row"]["id"] for v in verdicts if v["row"]["kind"] == "binding"
              and any(c["met"] is False for c in v["cells"])]
    if report["drc"] is not None and report["drc"]["count"] != 0:
        failed.append("drc")
    if report["lvs"] is not None and not report["lvs"]["match"]:
        failed.append("lvs")
    if report["tuning_word"]:
        failed.append("tuning_word")
    return failed


def signoff_text(report, sz):
    lines = ["## Sign-off and evidence", ""]
    drc, lvs = report["drc"], report["lvs"]
    if report["block"] in LAID_OUT:
        lines.append(f"- DRC (kit deck, full, no density): {drc['count']} violations" if drc else "- DRC: not run")
        lines.append(f"- LVS (kit deck, deep): {'match' if lvs and lvs['match'] else 'NO MATCH'}" if lvs else "- LVS: not run")
    else:
        lines.append(f"- {sz['name']} has no layout yet: DRC, LVS and extraction run on the spine size "
                     "(datasheet/dco_core_spine.md); every post-layout figure stands on the open-figures list")
    if not core.is_word(sz):
        tw = report.get("tuning_word") or []
        lines.append(f"- Tuning word: {'every bit lowers f; post-layout MSB step within 25 % of schematic' if not tw else '; '.join(tw)}")
        lines.append("- The spine is the laid-out size that proves the sign-off road; the word rows (coverage, "
                     "fine_step) bind the full core only")
    if "area_mm2" in report:
        lines.append(f"- Cell bounding box: {report['area_mm2']:.4f} mm2")
    for view, corners in report["views"].items():
        for c, fig in corners.items():
            if "coverage" in fig:
                cc = report["coarse"].get(c)
                lo, hi = fig["coverage"][str(cc)]
                lines.append(f"- {view}/{c}: coarse code {cc}; transient {lo:.4f} to {hi:.4f} GHz (fine all on, all off); "
                             f"AC fine steps {min(fig['steps_ac']):.3f} to {max(fig['steps_ac']):.3f} MHz; "
                             f"one step in transient {fig['step_tran']:.3f} MHz")
                for t, e in fig["extremes"].items():
                    lines.append(f"  - word extreme {t}: {e['freq']:.4f} GHz, {e['amp']:.1f} mV, {e['icore']:.3f} mA, "
                                 f"start-up {e['t90']:.1f} ns (printed only)")
            if fig.get("mc_steps"):
                flat = [s for smp in fig["mc_steps"] for s in smp]
                lines.append(f"- {view}/{c}: fine-step Monte Carlo, {len(fig['mc_steps'])} samples x "
                             f"{len(fig['mc_steps'][0])} steps (seeds {core.MC_SEEDS}): {min(flat):.3f} to {max(flat):.3f} MHz, "
                             f"monotonic {'yes' if min(flat) > 0 else 'NO'}")
            for code, st in (fig.get("mc") or {}).items():
                lines.append(f"- {view}/{c}: Monte Carlo at the code in use with the fine bank {code}, {st['n']} samples: "
                             f"amplitude mean {st['amp_mean']:.1f} mV, sigma {st['amp_sigma']:.1f} mV, min {min(st['amp']):.1f}, "
                             f"mean-3sigma {st['amp_lo3']:.1f}; core current mean {st['icore_mean']:.4f} mA, sigma "
                             f"{st['icore_sigma'] / st['icore_mean'] * 100:.2f} %, max {max(st['icore']):.4f}, "
                             f"mean+3sigma {st['icore_hi3']:.4f}")
    return "\n".join(lines)


def _json(x):
    return str(x)


def ngspice_seconds(sims):
    """Sum of the ngspice run times in a bench result tree (about their CPU time: one thread each)."""
    if isinstance(sims, dict):
        return sum(v if k == "seconds" else ngspice_seconds(v) for k, v in sims.items())
    return sum(map(ngspice_seconds, sims)) if isinstance(sims, list) else 0.0


def verdict_table(reports):
    """Short table: one line per row and reference: met, open (on the open-figures list) or MISS for a
    binding row; stretch rows are printed only."""
    lines = ["", f"{'reference':<16}{'row':<14}verdict"]
    for r in reports:
        open_rows = {x.split(":")[0].split(" ")[0] for x in r["open"]}
        for v in r["verdicts"]:
            if v["kind"] != "binding":
                lines.append(f"{r['cell']:<16}{v['row']:<14}printed (stretch)")
                continue
            state = "met" if v["met"] else ("open" if v["row"] in open_rows else "MISS")
            lines.append(f"{r['cell']:<16}{v['row']:<14}{state}")
        if r["drc"] is not None:
            lines.append(f"{r['cell']:<16}{'drc':<14}{'clean' if r['drc']['count'] == 0 else 'MISS'}")
        if r["lvs"] is not None:
            lines.append(f"{r['cell']:<16}{'lvs':<14}{'match' if r['lvs']['match'] else 'MISS'}")
    return "\n".join(lines)


def main(argv):
    if argv[:1] == ["ref"] and set(argv[1:]) <= {"--publish"}:
        with ThreadPoolExecutor(max_workers=2) as pool:
            reports = list(pool.map(run_case, (REF, SPINE)))
        if "--publish" in argv:
            DATASHEETS.mkdir(exist_ok=True)
            for r in reports:
                shutil.copyfile(BUILD / r["case"] / "datasheet.md", DATASHEETS / f"{r['cell']}.md")
    elif len(argv) == 2 and argv[0] == "case":
        reports = [run_case(load_case(argv[1]))]
        print(f"{reports[0]['case']}: fails {reports[0]['failed'] or 'nothing'}")
    else:
        print("usage: python -m dotank.flow ref [--publish] | case tests/cases/NAME.toml", file=sys.stderr)
        return 2
    print(verdict_table(reports))
    for r in reports:
        for line in r["open"]:
            print(f"open: {r['cell']}: {line}")
        for line in r["failures"]:
            print(f"FAIL: {r['cell']}: {line}")
    return 0 if all(not r["open"] and not r["failures"] for r in reports) else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CaseError, specmod.SpecError, kit.NoKit) as err:
        print(err, file=sys.stderr)
        sys.exit(2)
