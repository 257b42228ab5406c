"""The flow: netlist -> layout -> DRC -> LVS -> RC extraction, beside the pre-layout benches ->
post-layout benches -> checks against the spec table. One build folder per case (build/<case>),
datasheet in it.

  python -m dotank.flow ref [--publish]     # the reference dco_core through every step; --publish copies
                                            # its datasheet and layout picture to datasheet/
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
# pre: schematic benches; devices: benches on the layout's devices and connections as LVS extracts them
# (no parasitics: for connectivity faults); post: benches on the R and C extracted layout
STEPS = ("pre", "layout", "drc", "lvs", "devices", "post")
LAYOUT_STEPS = ("layout", "drc", "lvs", "devices", "post")
FAULTS = ("none", "open_msb_switch", "short_base", "cut_switch_spacing", "wide_mirror", "cut_vss_trunk",
          "no_ptap", "coarse_switch_finger", "long_fine_rhigh", "iref_on_vss", "short_pn_tm1",
          "cut_tm1_m5_spacing", "no_antenna_diode", "swapped_cap_plates")
CHECKS = ("drc", "lvs", "supply")
BLOCKS = {"dco_core": design.CORE}


class CaseError(ValueError):
    """A malformed case file; one line naming the problem."""


REF = dict(name="ref", block="dco_core", description="reference DCO core", sizes={}, fault="none",
           steps=["pre", "layout", "drc", "lvs", "post"], corners=None, must_fail=[], mc=True)
REFS = {"dco_core": REF}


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
    if case["sizes"] and set(case["steps"]) & set(LAYOUT_STEPS):
        raise CaseError(f"case {path.name}: sizes change the schematic only; the layout draws the reference "
                        "sizes (steps: pre only)")
    if case["fault"] != "none" and "layout" not in case["steps"]:
        raise CaseError(f"case {path.name}: a layout fault needs the layout step")
    if set(case["steps"]) & set(LAYOUT_STEPS) and "layout" not in case["steps"]:
        raise CaseError(f"case {path.name}: steps {sorted(set(case['steps']) & set(LAYOUT_STEPS))} need the layout step")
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


def n_steps(case):
    per = {"pre": 3 + bool(case["mc"]), "layout": 1, "drc": 1, "lvs": 1, "devices": 4, "post": 4 + bool(case["mc"])}
    n = sum(per[s] for s in case["steps"]) + 1                       # + the checks
    return n + (2 if wants_phase_noise(case) else 0)                 # + phase noise, the milestone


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
    if d.is_dir():                  # the case's own build folder: every step writes it anew
        shutil.rmtree(d)
    log = Progress(case["name"], n_steps(case), out)
    net = gen.write(d / "netlist", sz)
    report = dict(case=case["name"], block=case["block"], cell=cell, views={}, drc=None, lvs=None, supply=None,
                  phasenoise=None, coarse={}, shift={}, seconds={})
    with ThreadPoolExecutor(max_workers=1) as side:   # layout, then the layout's views, beside the schematic's
        lay = side.submit(layout_views, case, report, net, sz, corners, d, log, amp_lim) \
            if "layout" in case["steps"] else None
        if "pre" in case["steps"]:
            pre_view(case, report, net, sz, corners, d, log, amp_lim)
        if lay:
            lay.result()
    log(f"{cell}: checks against specs/dco.toml")
    verdicts = checker.evaluate(sp, report["views"])
    report["failed"] = failed_checks(report, verdicts)
    report["open"], report["failures"] = checker.gate(verdicts, sp["open"], measured_only=case["name"] != "ref")
    report["failures"] += [f"{c}: the layout misses its sign-off check" for c in CHECKS if c in report["failed"]]
    report["verdicts"] = [dict(row=v["row"]["id"], kind=v["row"]["kind"], met=v["met"],
                               measured=any(c["value"] is not None or c.get("why") for c in v["cells"]))
                          for v in verdicts]
    if wants_phase_noise(case):
        from dotank import milestone
        log(f"{cell}: hand analysis beside the benches (the first milestone), plots")
        milestone.write(sp, report, sz, corners, d)
        plots(report, sz, sp, d)
    (d / "report.json").write_text(json.dumps(report, indent=1, default=_json))
    (d / "datasheet.md").write_text(checker.datasheet(sp, verdicts, report["open"], signoff_text(report), cell))
    return report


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
    log(f"{cell}: layout (KLayout, SG13_dev PCells), fault {case['fault']}")
    gds = layoutflow.layout(d / "layout" / f"{cell}.gds", cell, case["fault"])
    report["area_mm2"] = layoutflow.area_mm2(gds)
    from dotank import supplynet
    report["supply"] = supplynet.check(gds, cell)          # with every layout: metal alone, no substrate
    if case["name"] == "ref":
        layoutflow.picture(gds, d / f"{cell}_layout.png")
    if "drc" in case["steps"]:
        log(f"{cell}: DRC (kit deck)")
        report["drc"] = layoutflow.drc(gds, d / "drc", cell)
    if "lvs" in case["steps"]:
        log(f"{cell}: LVS (kit deck)")
        report["lvs"] = layoutflow.lvs(gds, net.with_suffix(".cdl"), d / "lvs", cell)
    if "devices" in case["steps"]:
        log(f"{cell}: the layout's devices and connections (kit LVS deck, net only)")
        devnet = layoutflow.devices(gds, d / "devices", cell)
        sims = core.run(devnet, sz, corners, d / "sim_devices", step=False, log=lambda w: log(f"{cell} devices: {w}"))
        record(report, "devices", sims, sz, amp_lim, d)
    if "post" in case["steps"]:
        log(f"{cell}: R and C extraction")
        try:
            rc = layoutflow.pex(gds, d / "pex", cell)
        except RuntimeError as err:         # no extracted netlist: every post-layout row misses, with the reason
            report["pex_error"] = str(err)
            report["views"]["post"] = {c: {"failed": str(err)} for c in corners}
            log(f"{cell} post: {err}")
            return
        mc = core.MC_SHORT if case["mc"] else None
        sims = core.run(rc, sz, corners, d / "sim_post", mc=mc, step=False, log=lambda w: log(f"{cell} post: {w}"))
        record(report, "post", sims, sz, amp_lim, d)
        if "tt" in report["views"]["post"]:
            report["views"]["post"]["tt"]["area"] = report["area_mm2"]


def pre_view(case, report, net, sz, corners, d, log, amp_lim):
    """The pre-layout (schematic) benches and, for the reference, the phase noise."""
    cell = sz["name"]
    mc = core.MC_FULL if case["mc"] else None
    sims = core.run(net, sz, corners, d / "sim_pre", mc=mc, step=case["mc"], log=lambda w: log(f"{cell} pre: {w}"),
                    push=case["mc"])
    record(report, "pre", sims, sz, amp_lim, d)
    if wants_phase_noise(case):
        log(f"{cell} pre: phase noise (ISF by charge injection, .noise) at tt")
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
    this case did not measure (steps or corners left out) is not a failure of it."""
    failed = [v["row"]["id"] for v in verdicts if v["row"]["kind"] == "binding"
              and any(c["met"] is False for c in v["cells"])]
    if report["drc"] is not None and report["drc"]["count"] != 0:
        failed.append("drc")
    if report["lvs"] is not None and not report["lvs"]["match"]:
        failed.append("lvs")
    if report.get("supply") is not None and not supply_ok(report["supply"]):
        failed.append("supply")
    return failed


def supply_ok(sup):
    """Each supply one net in metal alone, VSS holding every substrate tie; both supplies present."""
    return set(sup) == {"VSS", "VDD"} and all(s["nets"] == 1 and s["ties_off"] == 0 for s in sup.values())


def signoff_text(report):
    lines = ["## Sign-off and evidence", ""]
    drc, lvs = report["drc"], report["lvs"]
    if drc:
        rules = ", ".join(f"{k} {v}" for k, v in drc["by_rule"].items())
        lines.append(f"- DRC (kit deck: every FEOL and BEOL table, antenna rules, no density): {drc['count']} "
                     f"violations{' (' + rules + ')' if rules else ''}")
    if lvs:
        lines.append(f"- LVS (kit deck, deep): {'match' if lvs['match'] else 'NO MATCH'}")
    if report.get("pex_error"):
        lines.append(f"- R and C extraction: FAILED, every post-layout row misses: {report['pex_error']}")
    if report.get("supply"):
        sup = report["supply"]
        lines.append("- Supply nets in metal alone (no substrate): " + ", ".join(
            f"{s} {v['nets']} net(s)" + (f", {v['ties']} tie contacts, {v['ties_off']} off its net" if s == "VSS" else "")
            for s, v in sup.items()) + (" (pass)" if supply_ok(sup) else " (FAIL)"))
    if "area_mm2" in report:
        lines.append(f"- Cell bounding box: {report['area_mm2']:.4f} mm2")
    if report["case"] == "ref" and "area_mm2" in report:
        lines += ["", f"![layout of {report['cell']}]({report['cell']}_layout.png)", ""]
    if report["case"] == "ref" and "pre" in report["views"]:
        lines += [f"![tuning curves of {report['cell']}]({report['cell']}_tuning.png)", "",
                  f"![start-up of {report['cell']}]({report['cell']}_startup.png)", ""]
    for view, corners in report["views"].items():
        for c, fig in corners.items():
            if "coverage" in fig:
                (cc, (lo, hi)), = fig["coverage"].items()
                tran = "" if math.isnan(fig["step_tran"]) else f"; one step in transient {fig['step_tran']:.3f} MHz"
                ext = ", ".join(f"{t} {f:.4f}" for t, f in fig["extremes"].items())
                lines.append(f"- {view}/{c}: coarse code {cc} (large-signal shift {report['shift'][view][c] - 1:+.2%}); "
                             f"transient {lo:.4f} to {hi:.4f} GHz (fine all on, all off); AC fine steps "
                             f"{min(fig['steps_ac']):.3f} to {max(fig['steps_ac']):.3f} MHz{tran}; word extremes (AC, "
                             f"printed only) {ext} GHz")
            if fig.get("mc_steps"):
                flat = [s for smp in fig["mc_steps"] for s in smp]
                lines.append(f"- {view}/{c}: fine-step Monte Carlo, {len(fig['mc_steps'])} samples x "
                             f"{len(fig['mc_steps'][0])} steps: {min(flat):.3f} to {max(flat):.3f} MHz, "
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
    binding row; stretch rows are printed only. A case (not a reference) judges only what it ran: a row
    it measured nowhere is 'not run', a row it measured is MISS only on a measured miss."""
    lines = ["", f"{'reference':<16}{'row':<14}verdict"]
    for r in reports:
        open_rows = {x.split(":")[0].split(" ")[0] for x in r["open"]}
        case = r.get("case", "ref") != "ref"
        for v in r["verdicts"]:
            if v["kind"] != "binding":
                lines.append(f"{r['cell']:<16}{v['row']:<14}printed (stretch)")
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
