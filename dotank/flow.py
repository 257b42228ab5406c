"""The flow: netlist -> layout -> DRC -> LVS -> RC extraction, beside the pre-layout benches ->
post-layout benches -> checks against the spec table. One build folder per case (build/<case>),
datasheet in it.

  python -m dotank.flow ref [--publish]     # the reference dco_core through every step; --publish copies
                                            # its datasheet and layout picture to datasheet/
  python -m dotank.flow case tests/cases/X.toml
Exit code: 0 when the reference meets its spec (every binding row met, no miss), 1 when not, 2 on bad
input. The release verdict is printed apart: no release while the open-figures list (the spec's [[open]]
entries and specs/unbuilt.toml) holds an entry.
"""
import json
import math
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dotank import checker, core, design, gen, kit, spec as specmod

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
DATASHEETS = ROOT / "datasheet"
# pre: schematic benches; devices: benches on the layout's devices and connections as LVS extracts them
# (no parasitics: for connectivity faults); post: benches on the R and C extracted layout
STEPS = ("pre", "layout", "drc", "lvs", "devices", "post")
LAYOUT_STEPS = ("layout", "drc", "lvs", "devices", "post")
CHECKS = ("drc", "lvs", "supply")
# a sign-off check whose run could not finish or be read: failed, plus the reason under 'error'
DRC_FAILED = dict(count=None, by_rule={})
LVS_FAILED = dict(match=False, verdict="no result", notes=[])
BLOCKS = {"dco_core": design.CORE}


class CaseError(ValueError):
    """A malformed case file; one line naming the problem."""


# form: long (`make all`: every corner, the rows' Monte Carlo in full in both views, every coarse code
# swept with the fine bank off and on) or short (CI: the corners of SHORT_CORNERS, the Monte Carlo short
# in both views, core.MC_SHORT, and the short coarse sweep, core.candidates; README, "What CI runs")
REF = dict(name="ref", block="dco_core", description="reference DCO core", patch=None,
           steps=["pre", "layout", "drc", "lvs", "post"], corners=None, must_fail=[], mc=True, form="long")
REFS = {"dco_core": REF}
SHORT_CORNERS = ["tt", "slow_lv", "fast_hv"]          # tt and the two supply extremes
REF_SHORT = dict(REF, corners=SHORT_CORNERS, form="short")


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
    if case["form"] not in ("long", "short"):
        raise CaseError(f"case {path.name}: form '{case['form']}' (long or short)")
    corners = specmod.load()["corners"]
    unknown = [c for c in case["corners"] or () if c not in corners]
    if unknown or case["corners"] == []:
        raise CaseError(f"case {path.name}: unknown corners {unknown or '(none)'} ({', '.join(corners)})")
    if case["block"] not in BLOCKS:
        raise CaseError(f"case {path.name}: unknown block '{case['block']}' ({', '.join(BLOCKS)})")
    bad = [s for s in case["steps"] if s not in STEPS]
    if bad:
        raise CaseError(f"case {path.name}: unknown steps {bad}")
    if case["patch"] is not None:       # a planted fault: a patch on the case's own copy of a source
        patch = path.parent / str(case["patch"])
        if not patch.is_file():
            raise CaseError(f"case {path.name}: no patch file {patch.name}")
        target = patch_target(patch)
        cell = BLOCKS[case["block"]]["name"]
        if target == f"{cell}.spice" and set(case["steps"]) & set(LAYOUT_STEPS):
            raise CaseError(f"case {path.name}: a patch on the netlist changes the schematic only (steps: pre only)")
        if target == f"layout/{cell}.py" and "layout" not in case["steps"]:
            raise CaseError(f"case {path.name}: a patch on the layout needs the layout step")
        if target not in (f"{cell}.spice", f"layout/{cell}.py"):
            raise CaseError(f"case {path.name}: patch {patch.name} changes {target or 'no file'}, neither the "
                            f"layout script layout/{cell}.py nor the netlist {cell}.spice")
        case["patch"] = str(patch)
    if set(case["steps"]) & set(LAYOUT_STEPS) and "layout" not in case["steps"]:
        raise CaseError(f"case {path.name}: steps {sorted(set(case['steps']) & set(LAYOUT_STEPS))} need the layout step")
    if "supply" in case["must_fail"] and "lvs" not in case["steps"]:
        raise CaseError(f"case {path.name}: the supply check reads the LVS run (steps: add lvs)")
    rows = {r["id"] for r in specmod.load()["rows"]}
    bad = [m for m in case["must_fail"] if m not in rows and m not in CHECKS]
    if bad or not case["must_fail"]:
        raise CaseError(f"case {path.name}: must_fail names unknown checks {bad or '(none)'}")
    return case


def patch_target(patch):
    """The file a unified diff changes (its first '+++ ' line), or ''."""
    for ln in Path(patch).read_text().splitlines():
        if ln.startswith("+++ "):
            return ln[4:].split("\t")[0].strip()
    return ""


def apply_patch(patch, target):
    """Apply a case's patch (a unified diff) to its own copy of a file; a patch that does not apply is an
    error (CaseError), never a case that runs unpatched."""
    proc = subprocess.run(["patch", "--batch", "--forward", "--no-backup-if-mismatch", "-r", "-", "-s", str(target), "-i",
                           str(patch)], capture_output=True, text=True)
    if proc.returncode != 0:
        why = (proc.stdout + proc.stderr).strip().splitlines()
        raise CaseError(f"case: patch {Path(patch).name} does not apply to {Path(target).name}: "
                        f"{why[0] if why else 'exit ' + str(proc.returncode)}")


def patched_copy(patch, dest):
    """A copy at dest of the project file a patch changes (its '+++' path, from the project root),
    patched: a planted fault on a copy, the source left as it is."""
    dest = Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ROOT / patch_target(patch), dest)
    apply_patch(patch, dest)
    return dest


class Progress:
    """One line per step: case, step i of n, elapsed time, what runs."""

    def __init__(self, name, total, out=print):
        self.name, self.total, self.i, self.t0, self.out = name, total, 0, time.monotonic(), out

    def __call__(self, what):
        self.i += 1
        m, s = divmod(int(time.monotonic() - self.t0), 60)
        self.out(f"[{self.name} {self.i}/{self.total} {m:02d}:{s:02d}] {what}", flush=True)


def n_steps(case):
    short = case["form"] == "short"                 # the short coarse sweep logs its second part too
    per = {"pre": 3 + bool(case["mc"]) + short, "layout": 1, "drc": 1, "lvs": 1, "devices": 4,
           "post": 4 + bool(case["mc"]) + short}
    n = sum(per[s] for s in case["steps"]) + 1                       # + the checks
    return n + (2 if wants_phase_noise(case) else 0)                 # + phase noise, the milestone


def wants_phase_noise(case):
    return case["name"] == "ref" and "pre" in case["steps"]


def run_case(case, build=BUILD, out=print):
    kit.kit_root()
    sp = specmod.load()
    sz = BLOCKS[case["block"]]
    cell = sz["name"]
    unknown = [c for c in case["corners"] or () if c not in sp["corners"]]
    if unknown:                     # a case dict not read by load_case (the references are checked here)
        raise CaseError(f"case {case['name']}: unknown corners {unknown} ({', '.join(sp['corners'])})")
    corners = {k: v for k, v in sp["corners"].items() if case["corners"] is None or k in case["corners"]}
    amp_lim = specmod.limit(next(r for r in sp["rows"] if r["id"] == "amplitude"))
    d = Path(build) / case["name"]
    if d.is_dir():                  # the case's own build folder: every step writes it anew
        shutil.rmtree(d)
    log = Progress(case["name"], n_steps(case), out)
    net = gen.write(d / "netlist", sz)
    if case["patch"] and patch_target(case["patch"]) == net.name:
        apply_patch(case["patch"], net)
    report = dict(case=case["name"], block=case["block"], cell=cell, form=case["form"], corners=list(corners),
                  views={}, drc=None, lvs=None, supply=None,
                  phasenoise=None, coarse={}, shift={}, seconds={})
    with ThreadPoolExecutor(max_workers=1) as side:   # layout, then the layout's views, beside the schematic's
        lay = side.submit(layout_views, case, report, net, sz, corners, d, log, amp_lim) \
            if "layout" in case["steps"] else None
        if "pre" in case["steps"]:
            pre_view(case, report, net, sz, corners, d, log, amp_lim)
        if lay:
            lay.result()
    log(f"{cell}: checks against specs/dco.toml")
    verdicts = checker.evaluate(sp, report["views"], full=full_mc(report), corners=report["corners"])
    report["failed"] = failed_checks(report, verdicts)
    report["open"], report["failures"] = checker.gate(verdicts, sp["open"], measured_only=case["name"] != "ref")
    report["failures"] += [f"{c}: the layout misses its sign-off check" for c in CHECKS if c in report["failed"]]
    report["verdicts"] = [dict(row=v["row"]["id"], kind=v["row"]["kind"], met=v["met"],
                               measured=any(c["value"] is not None or c.get("why") for c in v["cells"]))
                          for v in verdicts]
    if wants_phase_noise(case):
        from dotank import milestone
        log(f"{cell}: hand analysis beside the benches (the first milestone), plots")
        milestone.write(sp, report, sz, corners, d, run_id())
        plots(report, sz, sp, d)
    (d / "report.json").write_text(json.dumps(report, indent=1, default=_json))
    run = run_id() if case["name"] == "ref" else ""
    (d / "datasheet.md").write_text(checker.datasheet(sp, verdicts, report["open"], signoff_text(report), cell, run))
    return report


def mc_of(case):
    """The Monte Carlo a case runs in each view: none (a known-bad case), the rows' 40 samples (the long
    form), or the short one (8 samples at tt, fine bank off: CI's short form)."""
    if not case["mc"]:
        return None
    return core.MC_FULL if case["form"] == "long" else core.MC_SHORT


def full_mc(report):
    """The gate holds the rows' Monte Carlo to their samples in the reference's long form (`make all`)."""
    return report["case"] == "ref" and report["form"] == "long"


def run_id():
    """The run that makes the published figures: command and commit (and whether the tree had changes
    that are not committed)."""
    def git(*args):
        try:
            return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, timeout=60).stdout.strip()
        except (OSError, subprocess.SubprocessError):
            return ""
    head = git("rev-parse", "--short", "HEAD") or "no git commit"
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return (f"`make all` (`python -m dotank.flow ref --publish`) on commit {head}"
            + (" with changes not committed" if dirty else ""))


def record(report, view, sims, sz, amp_lim, d):
    """One view's bench results into the report: figures per corner, coarse codes, shifts, seconds."""
    (d / f"sim_{view}.json").write_text(json.dumps(sims, default=_json))
    report["views"][view] = {c: checker.figures(s, sz, amp_lim) for c, s in sims.items()}
    report["coarse"][view] = {c: s.get("coarse") for c, s in sims.items()}
    report["shift"][view] = {c: s.get("shift") for c, s in sims.items()}
    report["seconds"][view] = ngspice_seconds(sims)


def layout_views(case, report, net, sz, corners, d, log, amp_lim):
    """Layout, DRC, LVS, then the benches on the layout's devices and on its R and C extraction, as the
    case asks."""
    from dotank import layoutflow
    cell = sz["name"]
    patch = case["patch"] if case["patch"] and patch_target(case["patch"]) == f"layout/{cell}.py" else None
    log(f"{cell}: layout (KLayout, SG13_dev PCells)" + (f", patched by {Path(patch).name}" if patch else ""))
    # the case's own copy of the layout script, patched (a patch that does not apply stops the case)
    script = patched_copy(patch, d / "src" / f"{cell}.py") if patch else None
    try:
        gds = layoutflow.layout(d / "layout" / f"{cell}.gds", cell, script)
    except Exception as err:          # noqa: BLE001 - no layout: every check the case asks of it fails
        why = f"no layout: {one_line(err)}"
        log(f"{cell}: {why}")
        report["supply"] = dict(error=why) if "lvs" in case["steps"] else None
        report["drc"] = dict(DRC_FAILED, error=why) if "drc" in case["steps"] else None
        report["lvs"] = dict(LVS_FAILED, error=why) if "lvs" in case["steps"] else None
        for name in ("devices", "post"):
            if name in case["steps"]:
                report["views"][name] = {c: {"failed": why} for c in corners}
        return
    report["area_mm2"] = layoutflow.area_mm2(gds)
    report["rhigh_mm2"] = layoutflow.device_area_mm2(gds, "rhigh")
    if case["name"] == "ref":
        layoutflow.picture(gds, d / f"{cell}_layout.png")
    if "drc" in case["steps"]:
        log(f"{cell}: DRC (kit deck)")
        report["drc"] = signoff_step(lambda: layoutflow.drc(gds, d / "drc", cell), DRC_FAILED)
    if "lvs" in case["steps"]:
        log(f"{cell}: LVS (kit deck)")
        report["lvs"] = signoff_step(lambda: layoutflow.lvs(gds, net.with_suffix(".cdl"), d / "lvs", cell), LVS_FAILED)
        from dotank import supplynet        # where LVS runs: metal alone, and the LVS run's device terminals
        report["supply"] = signoff_step(lambda: supplynet.check(gds, cell, d / "lvs" / f"{gds.stem}.lvsdb"), {})
    if "devices" in case["steps"]:
        log(f"{cell}: the layout's devices and connections (kit LVS deck, net only)")
        def devices():
            devnet = layoutflow.devices(gds, d / "devices", cell)
            return core.run(devnet, sz, corners, d / "sim_devices", step=False, log=lambda w: log(f"{cell} devices: {w}"))
        view(report, "devices", devices, sz, corners, amp_lim, d, log)
    if "post" in case["steps"]:
        log(f"{cell}: R and C extraction")
        def post():
            try:
                rc = layoutflow.pex(gds, d / "pex", cell)
            except RuntimeError as err:          # no extracted netlist: every post-layout row misses
                report["pex_error"] = str(err)
                raise
            return core.run(rc, sz, corners, d / "sim_post", mc=mc_of(case), step=False,
                            log=lambda w: log(f"{cell} post: {w}"), guess=core.SHIFT_GUESS_POST,
                            short=case["form"] == "short")
        if view(report, "post", post, sz, corners, amp_lim, d, log) and "tt" in report["views"]["post"]:
            report["views"]["post"]["tt"]["area"] = report["area_mm2"]


def signoff_step(fn, failed):
    """A sign-off run's result; a run that cannot finish or be read (a tool error, a report missing or
    garbled) is that check failed, with the reason: failed plus 'error'."""
    try:
        return fn()
    except Exception as err:          # noqa: BLE001 - any failure of the run fails its check, never the flow
        return dict(failed, error=one_line(err))


def one_line(err):
    text = str(err).strip().splitlines()
    return f"{type(err).__name__}: {text[0] if text else ''}"


def view(report, name, fn, sz, corners, amp_lim, d, log):
    """One view's benches (fn() returns their results) into the report. A run that fails (extraction, a
    sweep without its rows, a tool error) fails every row of the view at every corner the case asks, with
    the reason; the flow goes on. True when the benches ran."""
    try:
        sims = fn()
    except Exception as err:          # noqa: BLE001
        why = one_line(err)
        report["views"][name] = {c: {"failed": why} for c in corners}
        log(f"{sz['name']} {name}: failed: {why}")
        return False
    record(report, name, sims, sz, amp_lim, d)
    return True


def pre_view(case, report, net, sz, corners, d, log, amp_lim):
    """The pre-layout (schematic) benches and, for the reference, the phase noise."""
    cell = sz["name"]
    ok = view(report, "pre", lambda: core.run(net, sz, corners, d / "sim_pre", mc=mc_of(case), step=case["mc"],
                                               log=lambda w: log(f"{cell} pre: {w}"), push=case["mc"],
                                               short=case["form"] == "short"),
              sz, corners, amp_lim, d, log)
    if ok and wants_phase_noise(case):
        log(f"{cell} pre: phase noise (ISF by charge injection, .noise) at tt")
        sims = json.loads((d / "sim_pre.json").read_text())
        report["phasenoise"] = phase_noise(report["views"]["pre"], net, sz, sims, corners, d / "sim_pre")


def phase_noise(view, dut, sz, sims, corners, rundir):
    """Phase noise (stretch row, printed only) at tt and the coarse code of tt, fine bank off; schematic
    view (the ISF transients on the extracted netlist would take most of the CI budget)."""
    from dotank import phasenoise
    code = (sims["tt"].get("coarse", 0), 0)
    pn = phasenoise.measure(dut, corners["tt"], Path(rundir) / "phasenoise", sz, code)
    view["tt"]["phase_noise"] = pn["pn_dbc"]
    return pn


def plots(report, sz, sp, d):
    """The datasheet's tuning curves (every corner, pre and post) and the start-up waveform (tt, pre)."""
    from dotank import plots as plot
    sims = {v: json.loads((d / f"sim_{v}.json").read_text()) for v in ("pre", "post") if (d / f"sim_{v}.json").is_file()}
    band = spec_band(sp)
    plot.tuning(sims, sz, band, d / f"{sz['name']}_tuning.png")
    cc = report["coarse"]["pre"]["tt"]
    wave = d / "sim_pre" / "tt" / f"tran_{core.tag((cc, 0))}" / core.WAVE
    rows = [[float(x) for x in ln.split()[:2]] for ln in wave.read_text().splitlines() if ln.strip()]
    tran = sims["pre"]["tt"]["tran"][core.tag((cc, 0))]
    plot.startup(rows, tran["t90"], tran["amp"], d / f"{sz['name']}_startup.png")


def spec_band(sp):
    return specmod.limit(next(r for r in sp["rows"] if r["id"] == "coverage"))


def failed_checks(report, verdicts):
    """Names of every check this case fails (spec rows, DRC, LVS). A row fails on a measured miss; a row
    this case did not measure (steps or corners left out) is not a failure of it, nor is a figure that
    meets its limit where the row's Monte Carlo is short (that cell stands open, not missed)."""
    failed = [v["row"]["id"] for v in verdicts if v["row"]["kind"] == "binding"
              and any(c["met"] is False and not (c.get("short") and c.get("value_met")) for c in v["cells"])]
    if report["drc"] is not None and report["drc"]["count"] != 0:
        failed.append("drc")
    if report["lvs"] is not None and not report["lvs"]["match"]:
        failed.append("lvs")
    if report.get("supply") is not None and not supply_ok(report["supply"]):
        failed.append("supply")
    return failed


def supply_ok(sup):
    """Both supplies measured (supplynet.check); each one net in metal alone holding its labels, its device
    terminals and (VSS) every substrate tie, with the schematic's device terminals on it."""
    return set(sup) == {"VSS", "VDD"} and all(
        isinstance(s, dict) and not s.get("why") and s.get("nets") == 1 and s.get("ties_off") == 0
        and s.get("terms_off") == 0 and s.get("differs") == "" for s in sup.values())


def supply_text(s, v):
    """One supply's figures as the datasheet prints them."""
    if not isinstance(v, dict):                          # the whole check failed to run (s: 'error')
        return f"not measured ({v})"
    if v.get("why"):
        return f"{s}: {v['why']}"
    missing = [k for k in ("nets", "ties", "ties_off", "terms", "terms_off", "lvs_terms", "sch_terms", "differs")
               if k not in v]
    if missing:                                          # a result of an older check
        return f"{s}: not measured (no {', '.join(missing)})"
    ties = f", tie contacts {v['ties']} ({v['ties_off']} off its net)" if s == "VSS" else ""
    return (f"{s}: {v['nets']} metal net(s){ties}, device terminals in metal {v['terms']} ({v['terms_off']} off its "
            f"net), device terminals LVS layout/schematic {v['lvs_terms']}/{v['sch_terms']}"
            + (f" (differ: {v['differs']})" if v["differs"] else ""))


def signoff_text(report):
    lines = ["## Sign-off and evidence", ""]
    drc, lvs = report["drc"], report["lvs"]
    if drc and drc.get("error"):
        lines.append(f"- DRC (kit deck): FAILED, no result: {drc['error']}")
    elif drc:
        rules = ", ".join(f"{k} {v}" for k, v in drc["by_rule"].items())
        lines.append(f"- DRC (kit deck: every FEOL and BEOL table, antenna rules, no density): {drc['count']} "
                     f"violations{' (' + rules + ')' if rules else ''}")
    if lvs:
        lines.append(f"- LVS (kit deck, deep): {'match' if lvs['match'] else 'NO MATCH'}"
                     + (f": {lvs['error']}" if lvs.get("error") else ""))
    if report.get("pex_error"):
        lines.append(f"- R and C extraction: FAILED, every post-layout row misses: {report['pex_error']}")
    if report.get("supply"):
        sup = report["supply"]
        lines.append("- Supply nets in metal alone (no substrate, body terminals left to LVS): " + "; ".join(
            supply_text(s, v) for s, v in sup.items()) + (" (pass)" if supply_ok(sup) else " (FAIL)"))
    if "area_mm2" in report:
        lines.append(f"- Cell bounding box: {report['area_mm2']:.4f} mm2; the bias resistors (every rhigh, its "
                     f"bounding box) take {report['rhigh_mm2']:.4f} mm2 of it, "
                     f"{100 * report['rhigh_mm2'] / report['area_mm2']:.1f} %")
    if report.get("coil"):
        lines.append("- Coil (the stated pi-model outside the cell: Q 12 at 27 C, TopMetal2 winding, its series "
                     "resistance rising 3800 ppm/K) at each corner's temperature: " + "; ".join(
                         f"{c} ({k['temp']:g} C) L {k['L']:.2f} nH, Q {k['Q']:.2f}, Rp {k['Rp']:.0f} ohm"
                         for c, k in report["coil"].items()) + " (at f0)")
    for view, qs in (report.get("q_tolerated") or {}).items():
        lines.append(f"- {view}: the coil Q (at f0, at the corner's temperature) at which the amplitude row would "
                     f"be met exactly, against the coil's: " + "; ".join(
                         f"{c} {q:.2f} (coil {report['coil'][c]['Q']:.2f})" for c, q in qs.items()))
    if report["case"] == "ref" and "area_mm2" in report:
        lines += ["", f"![layout of {report['cell']}]({report['cell']}_layout.png)", ""]
    if report["case"] == "ref" and "pre" in report["views"]:
        lines += [f"![tuning curves of {report['cell']}]({report['cell']}_tuning.png)", "",
                  f"![start-up of {report['cell']}]({report['cell']}_startup.png)", ""]
    for view, corners in report["views"].items():
        for c, fig in corners.items():
            if isinstance(fig.get("coverage"), dict):
                (cc, (lo, hi)), = fig["coverage"].items()
                tran = "" if math.isnan(fig["step_tran"]) else f"; one step in transient {fig['step_tran']:.3f} MHz"
                ext = ", ".join(f"{t} {f:.4f}" for t, f in fig["extremes"].items())
                lines.append(f"- {view}/{c}: coarse code {cc} (large-signal shift {report['shift'][view][c] - 1:+.2%}); "
                             f"transient {lo:.4f} to {hi:.4f} GHz (fine all on, all off); AC fine steps "
                             f"{span(fig['steps_ac'])} MHz{tran}; word extremes (AC, printed only) {ext} GHz")
            if fig.get("mc_steps"):
                flat = [s for smp in fig["mc_steps"] for s in smp]
                mono = "not measured" if any(map(math.isnan, flat)) else ("yes" if min(flat) > 0 else "NO")
                lines.append(f"- {view}/{c}: fine-step Monte Carlo, {len(fig['mc_steps'])} samples x "
                             f"{len(fig['mc_steps'][0])} steps: {span(flat)} MHz, monotonic {mono}")
            for code, st in (fig.get("mc") or {}).items():
                lines.append(f"- {view}/{c}: Monte Carlo at the code in use with the fine bank {code}, {st['n']} samples: "
                             f"amplitude mean {st['amp_mean']:.1f} mV, sigma {st['amp_sigma']:.1f} mV, min {min(st['amp']):.1f}, "
                             f"mean-3sigma {st['amp_lo3']:.1f}; core current mean {st['icore_mean']:.4f} mA, sigma "
                             f"{st['icore_sigma'] / st['icore_mean'] * 100:.2f} %, max {max(st['icore']):.4f}, "
                             f"mean+3sigma {st['icore_hi3']:.4f}")
    return "\n".join(lines)


def span(values):
    """'least to greatest' of printed figures; 'not measured' when one is NaN (min and max would drop it)."""
    if not values or any(map(math.isnan, values)):
        return "not measured"
    return f"{min(values):.3f} to {max(values):.3f}"


def _json(x):
    return str(x)


def ngspice_seconds(sims):
    """Sum of the ngspice run times in a bench result tree (about their CPU time: one thread each)."""
    if isinstance(sims, dict):
        return sum(v if k == "seconds" else ngspice_seconds(v) for k, v in sims.items())
    return sum(map(ngspice_seconds, sims)) if isinstance(sims, list) else 0.0


def verdict_table(reports):
    """Short table: one line per row and reference: met, open (on the open-figures list) or MISS for a
    binding row; stretch rows are printed only. A case (not a reference) judges only what it ran: a row
    it measured nowhere is 'not run', a row it measured is MISS only on a measured miss."""
    lines = ["", f"{'reference':<16}{'row':<14}verdict"]
    for r in reports:
        open_rows = {x.split(":")[0].split(" ")[0] for x in r["open"]}
        case = r.get("case", "ref") != "ref"
        for v in r["verdicts"]:
            if v["kind"] != "binding":
                lines.append(f"{r['cell']:<16}{v['row']:<14}printed (stretch)"
                             + ("; open" if v["row"] in open_rows and not case else ""))
                continue
            if case:
                state = ("MISS" if v["row"] in r["failed"] else "met where run") if v.get("measured") else "not run"
            else:
                state = "met" if v["met"] else ("open" if v["row"] in open_rows else "MISS")
            lines.append(f"{r['cell']:<16}{v['row']:<14}{state}")
        if r["drc"] is not None:
            lines.append(f"{r['cell']:<16}{'drc':<14}{'clean' if r['drc']['count'] == 0 else 'MISS'}")
        if r["lvs"] is not None:
            lines.append(f"{r['cell']:<16}{'lvs':<14}{'match' if r['lvs']['match'] else 'MISS'}")
        if r.get("supply") is not None:
            lines.append(f"{r['cell']:<16}{'supply':<14}{'one net each' if supply_ok(r['supply']) else 'MISS'}")
    return "\n".join(lines)


def main(argv):
    if argv[:1] == ["ref"] and set(argv[1:]) <= {"--publish"}:
        reports = [run_case(REF)]
        if "--publish" in argv:
            DATASHEETS.mkdir(exist_ok=True)
            for r in reports:
                for name in (f"{r['cell']}.md", f"{r['cell']}_layout.png", f"{r['cell']}_tuning.png",
                             f"{r['cell']}_startup.png"):
                    src = BUILD / r["case"] / ("datasheet.md" if name.endswith(".md") else name)
                    shutil.copyfile(src, DATASHEETS / name)
            shutil.copyfile(BUILD / "ref" / "MILESTONE.md", ROOT / "specs" / "MILESTONE.md")
    elif len(argv) == 2 and argv[0] == "case":
        reports = [run_case(load_case(argv[1]))]
        print(f"{reports[0]['case']}: fails {reports[0]['failed'] or 'nothing'}")
    else:
        print("usage: python -m dotank.flow ref [--publish] | case tests/cases/NAME.toml", file=sys.stderr)
        return 2
    print(verdict_table(reports))
    for r in reports:
        for line in r["failures"]:
            print(f"FAIL: {r['cell']}: {line}")
    met, lines, text = release(reports)
    print("open-figures list:")
    print("\n".join(f"  {x}" for x in lines) or "  (empty)")
    print(text)
    return 0 if met else 1


def release(reports):
    """(met, open-figures list, verdict line): met when no reference has a failure or a binding row not
    met (a row on the list is not met); a release only when met and the list is empty."""
    met = all(not r["failures"] and all(v["met"] for v in r["verdicts"] if v["kind"] == "binding") for r in reports)
    lines = open_list(reports)
    return met, lines, (f"verdict: {'every binding row met' if met else 'NOT MET'}; "
                        + (f"no release: the open-figures list holds {len(lines)} entries" if lines else
                           ("release: the open-figures list is empty" if met else "no release")))


def open_list(reports):
    """The open-figures list: each reference's open rows (its spec's [[open]] entries still open), then
    what the brief asks for that is not built (specs/unbuilt.toml)."""
    out = [f"{r['cell']}: {line}" for r in reports for line in r["open"]]
    return out + [f"{u['kind']}: {u['what']} -- {u['reason']}" for u in specmod.load_unbuilt()]


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CaseError, specmod.SpecError, kit.NoKit) as err:
        print(err, file=sys.stderr)
        sys.exit(2)
