"""The spine flow: netlist -> pre-layout benches -> layout -> DRC -> LVS -> RC extraction ->
post-layout benches -> checks against the spec table. One build folder per case.

  python -m dotank.flow ref                 # the reference, writes datasheet/dco_core_spine.md
  python -m dotank.flow case tests/cases/X.toml
"""
import json
import math
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

from dotank import benches, checker, gen, kit, spec as specmod

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
DATASHEET = ROOT / "datasheet" / "dco_core_spine.md"
PEX_PY = ROOT / ".venv-pex" / "bin" / "python"
STEPS = ("pre", "layout", "drc", "lvs", "post")
FAULTS = ("none", "open_msb_switch", "short_base", "cut_switch_spacing")
CHECKS = ("drc", "lvs", "tuning_word")
MSB_TOL = 0.25      # post-layout MSB step within 25 % of the schematic's


class CaseError(ValueError):
    """A malformed case file; one line naming the problem."""


REF = dict(name="ref", description="reference spine core", sizes={}, fault="none",
           steps=list(STEPS), corners=None, must_fail=[])


def load_case(path):
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"case: no file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise CaseError(f"case {path.name}: not valid TOML: {err}") from None
    case = dict(REF, name=path.stem, **{k: v for k, v in data.items() if k in REF})
    unknown = set(data) - set(REF)
    if unknown:
        raise CaseError(f"case {path.name}: unknown keys {sorted(unknown)}")
    if case["fault"] not in FAULTS:
        raise CaseError(f"case {path.name}: unknown layout fault '{case['fault']}'")
    bad = [s for s in case["steps"] if s not in STEPS]
    if bad:
        raise CaseError(f"case {path.name}: unknown steps {bad}")
    rows = {r["id"] for r in specmod.load()["rows"]}
    bad = [m for m in case["must_fail"] if m not in rows and m not in CHECKS]
    if bad or not case["must_fail"]:
        raise CaseError(f"case {path.name}: must_fail names unknown checks {bad or '(none)'}")
    try:
        gen.sizes_with(case["sizes"])
    except (KeyError, TypeError, ValueError) as err:
        raise CaseError(f"case {path.name}: bad sizes: {err}") from None
    return case


def _steps_msb(fig):
    f = fig["freq"]
    return (f.get("00", math.nan) - f.get("10", math.nan)) * 1e3, (f.get("00", math.nan) - f.get("01", math.nan)) * 1e3


def tuning_word(views):
    """Each bit of the word must lower the frequency; post-layout MSB step within MSB_TOL of pre-layout."""
    problems = []
    for view, corners in views.items():
        for c, fig in corners.items():
            msb, lsb = _steps_msb(fig)
            if not msb > 0 or not lsb > 0:
                problems.append(f"{view}/{c}: MSB step {msb:.1f} MHz, fine step {lsb:.2f} MHz")
            mc = fig.get("mc_steps", [])
            if view == "pre" and c == "tt" and len(mc) != benches.MC_N:
                problems.append(f"{view}/{c}: {len(mc)} of {benches.MC_N} Monte Carlo samples")
            if not all(x > 0 for x in mc):
                problems.append(f"{view}/{c}: fine step not monotonic over Monte Carlo: {mc}")
    if "pre" in views and "post" in views:
        for c in views["post"]:
            pre, post = _steps_msb(views["pre"][c])[0], _steps_msb(views["post"][c])[0]
            if not abs(post / pre - 1) <= MSB_TOL:
                problems.append(f"post/{c}: MSB step {post:.1f} MHz vs schematic {pre:.1f} MHz")
    return problems


def run_case(case, build=BUILD):
    kit.kit_root()
    sp = specmod.load()
    corners = {k: v for k, v in sp["corners"].items() if case["corners"] is None or k in case["corners"]}
    amp_lim = specmod.limit(next(r for r in sp["rows"] if r["id"] == "amplitude"))
    d = Path(build) / case["name"]
    net = gen.write(d / "netlist", gen.sizes_with(case["sizes"]))
    report = dict(case=case["name"], views={}, drc=None, lvs=None, phasenoise=None)
    if "pre" in case["steps"]:
        sims = benches.run_all(net / "dco_core_spine.spice", corners, d / "sim_pre")
        report["views"]["pre"] = {c: checker.figures(s, amp_lim) for c, s in sims.items()}
        report["phasenoise"] = stretch(case, report["views"]["pre"], net / "dco_core_spine.spice", corners,
                                       d / "sim_pre")
    if "layout" in case["steps"]:
        from dotank import layoutflow
        gds = layoutflow.layout(d / "layout" / "dco_core_spine.gds", case["fault"])
        report["area_mm2"] = layoutflow.area_mm2(gds)
        if "drc" in case["steps"]:
            report["drc"] = layoutflow.drc(gds, d / "drc")
        if "lvs" in case["steps"]:
            report["lvs"] = layoutflow.lvs(gds, net / "dco_core_spine.cdl", d / "lvs")
        if "post" in case["steps"]:
            rc = layoutflow.pex(gds, d / "pex")
            sims = benches.run_all(rc, corners, d / "sim_post", mc=False)
            report["views"]["post"] = {c: checker.figures(s, amp_lim) for c, s in sims.items()}
            if "tt" in report["views"]["post"]:
                report["views"]["post"]["tt"]["area"] = report["area_mm2"]
    report["tuning_word"] = tuning_word(report["views"])
    verdicts = checker.evaluate(sp, report["views"])
    report["failed"] = failed_checks(report, verdicts)
    report["open"], report["failures"] = checker.gate(sp, verdicts)
    (d / "report.json").write_text(json.dumps(report, indent=1, default=_json))
    if case["name"] == "ref":
        DATASHEET.parent.mkdir(exist_ok=True)
        DATASHEET.write_text(checker.datasheet(sp, verdicts, report["open"], signoff_text(report)))
    return report


def stretch(case, view, dut, corners, rundir):
    """Phase noise (stretch row, printed only) of the reference at tt, schematic view (the ISF
    transients on the extracted netlist would take most of the CI budget)."""
    if case["name"] == "ref" and "tt" in corners:
        from dotank import phasenoise
        pn = phasenoise.measure(dut, corners["tt"], Path(rundir) / "phasenoise")
        view["tt"]["phase_noise"] = pn["pn_dbc"]
        return pn
    return None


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


def signoff_text(report):
    drc, lvs = report["drc"], report["lvs"]
    lines = ["## Sign-off", ""]
    lines.append(f"- DRC (kit deck, full, no density): {drc['count']} violations" if drc else "- DRC: not run")
    lines.append(f"- LVS (kit deck, deep): {'match' if lvs and lvs['match'] else 'NO MATCH'}" if lvs else "- LVS: not run")
    lines.append(f"- Tuning word: {'every bit lowers f; post-layout MSB step within 25 % of schematic' if not report['tuning_word'] else '; '.join(report['tuning_word'])}")
    for view, corners in report["views"].items():
        mc = corners.get("tt", {}).get("mc_steps")
        if mc:
            lines.append(f"- Fine unit Monte Carlo ({view}, tt, {len(mc)} samples, seeds {benches.MC_SEEDS}): "
                         f"step {min(mc):.3f} to {max(mc):.3f} MHz, monotonic {'yes' if min(mc) > 0 else 'NO'}")
            cur, amp = corners["tt"]["mc_icore"], corners["tt"]["mc_amp"]
            if len(cur) > 1:
                lines.append(f"- Same samples, coarse bit on (held to the rows): core current mean {statistics.mean(cur):.3f} mA, "
                             f"sigma {statistics.stdev(cur) / statistics.mean(cur) * 100:.1f} %, max {max(cur):.3f} mA; "
                             f"amplitude min {min(amp):.1f} mV")
    if "area_mm2" in report:
        lines.append(f"- Cell bounding box: {report['area_mm2']:.4f} mm2")
    return "\n".join(lines)


def _json(x):
    return str(x)


def main(argv):
    if len(argv) >= 1 and argv[0] == "ref":
        case = dict(REF)
    elif len(argv) == 2 and argv[0] == "case":
        case = load_case(argv[1])
    else:
        print("usage: python -m dotank.flow ref | case tests/cases/NAME.toml", file=sys.stderr)
        return 2
    report = run_case(case)
    print(f"{case['name']}: fails {report['failed'] or 'nothing'}")
    for line in report["open"]:
        print(f"open: {line}")
    for line in report["failures"]:
        print(f"FAIL: {line}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CaseError, specmod.SpecError, kit.NoKit) as err:
        print(err, file=sys.stderr)
        sys.exit(2)
