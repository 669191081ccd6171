#!/usr/bin/env python3
"""logic_flow: the back-end routed by the stock OpenROAD flow, and its timing at the slow and fast corners.

Runs flow/run.sh into WORK ($SIGNOFF_DIR under signoff, or the folder given on the command line), then
times the routed design once for each corner, each in an openroad session of its own with only that
corner's Liberty loaded: the flow's 6_final.odb, its 6_final.spef (one nominal extraction from the
platform's rules, used at both corners; scaling it by 0.89 and 1.11 by hand moved the fast corner's hold
slack by under 1 ps), the kit's sg13g2_stdcell Liberty and flow/constraint.sdc, with
propagated clocks and a 5 % derate (set_timing_derate -early 0.95 -late 1.05). Prints

    route_violations = N    the detailed router's violation count (the flow's route metrics)
    setup_slack_ns = X      the worse of the two corners' worst setup (and recovery) slack
    hold_slack_ns = Y       likewise for hold (and removal)

and exits non-zero when the flow or a timing session fails, or a report, a section or a line is missing or
can't be read.

    python3 benches/logic_flow.py [WORK] [--reuse]     --reuse times an existing run without running the flow
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "tidora_backend"
VARIANT = "base"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
# each corner with the Liberty that its timing session loads alone
CORNER_LIBS = {
    "slow": KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
FLOW_TIMEOUT_S = 40 * 60
STA_TIMEOUT_S = 5 * 60
# the detailed router's count, in the metrics that the flow writes after route
DRC_METRIC = "detailedroute__route__drc_errors"
MARK = "tidora_sta"


class ReportError(RuntimeError):
    """A report, a section of it or a line in it is missing or can't be read."""


def parse_drc_count(metrics_text):
    """The detailed router's violation count from the flow's route metrics (JSON text)."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as err:
        raise ReportError(f"route metrics are not JSON: {err}") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise ReportError(f"route metrics have no {DRC_METRIC}")
    value = metrics[DRC_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{DRC_METRIC} is not a count: {value!r}")
    return value


def parse_drc_report(report_text):
    """Violations listed in the router's DRC report (5_route_drc.rpt): one 'violation type' block each."""
    return sum(1 for line in report_text.splitlines() if line.strip().lower().startswith("violation type"))


_MARKED = re.compile(rf"^{MARK} (\w+)(?: (\S+))?$")
_ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")


def parse_sta(text):
    """Worst setup and hold slack (ns) that a timing session printed as '<MARK> setup X' and '<MARK> hold Y'.

    Both must be printed once, before '<MARK> end', as finite numbers (an unconstrained design gives INF).
    A marked line that does not fit raises.
    """
    values = {}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(MARK + " "):
            continue
        match = _MARKED.match(line)
        if not match:
            raise ReportError(f"unreadable timing line: {line!r}")
        name, raw = match.groups()
        if ended:
            raise ReportError(f"line after the end of the timing report: {line!r}")
        if name == "end" and raw is None:
            ended = True
            continue
        if name in ("checks", "paths") and raw is None:
            continue
        if name not in ("setup", "hold") or raw is None:
            raise ReportError(f"unexpected timing line: {line!r}")
        if name in values:
            raise ReportError(f"{name} slack printed twice")
        try:
            value = float(raw)
        except ValueError:
            raise ReportError(f"unreadable slack in {line!r}") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"{name} slack is not finite: {raw}")
        values[name] = value
    if not ended:
        raise ReportError("the timing report did not reach its end")
    for name in ("setup", "hold"):
        if name not in values:
            raise ReportError(f"the timing report has no {name} slack")
    return values


def parse_annotation(text):
    """Drivers without, or with only part of, the extraction's parasitics (report_parasitic_annotation)."""
    found = {}
    for line in text.splitlines():
        match = _ANNOTATION.match(line.strip())
        if match:
            if match.group(2) in found:
                raise ReportError(f"annotation count printed twice: {line.strip()!r}")
            found[match.group(2)] = int(match.group(1))
    for kind in ("unannotated", "partially unannotated"):
        if kind not in found:
            raise ReportError(f"the parasitic annotation report has no count of {kind} drivers")
    return found["unannotated"] + found["partially unannotated"]


def parse_check_setup(text):
    """The lines that check_setup printed between '<MARK> checks' and the next marked line; none when clean."""
    lines = text.splitlines()
    try:
        start = [line.strip() for line in lines].index(f"{MARK} checks")
    except ValueError:
        raise ReportError("the timing report has no check_setup section") from None
    issues = []
    for line in lines[start + 1:]:
        if line.strip().startswith(MARK + " "):
            return issues
        if line.strip():
            issues.append(line.strip())
    raise ReportError("the check_setup section has no end")


def worse(slacks):
    """The worse (smaller) of the corners' slacks; no slack at all raises."""
    slacks = list(slacks)
    if not slacks:
        raise ReportError("no corner was timed")
    return min(slacks)


def sta_script(odb, spef, sdc, lib):
    """An openroad session that loads one corner alone and prints its worst slacks."""
    return f"""\
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early {DERATE_EARLY}
set_timing_derate -late {DERATE_LATE}
report_parasitic_annotation
puts "{MARK} checks"
check_setup -verbose
puts "{MARK} paths"
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4
puts "{MARK} setup [sta::format_time [sta::worst_slack_cmd max] 6]"
puts "{MARK} hold [sta::format_time [sta::worst_slack_cmd min] 6]"
puts "{MARK} end"
"""


def results(work):
    base = Path(work)
    return {
        "results": base / "results" / PLATFORM / DESIGN / VARIANT,
        "logs": base / "logs" / PLATFORM / DESIGN / VARIANT,
        "reports": base / "reports" / PLATFORM / DESIGN / VARIANT,
    }


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise ReportError(f"missing or empty: {path}")
    return path


def run_flow(work):
    # a fresh run: the flow's make would otherwise take an earlier run's results as up to date
    for folder in results(work).values():
        shutil.rmtree(folder, ignore_errors=True)
    shutil.rmtree(Path(work) / "objects" / PLATFORM / DESIGN / VARIANT, ignore_errors=True)
    log = Path(work) / "flow.log"
    with open(log, "w") as out:
        proc = subprocess.run([str(FLOW / "run.sh"), str(work)], stdout=out, stderr=subprocess.STDOUT,
                              timeout=FLOW_TIMEOUT_S, cwd=ROOT)
    if proc.returncode != 0:
        raise RuntimeError(f"the flow failed (exit {proc.returncode}); see {log}")


def route_violations(dirs):
    count = parse_drc_count(need(dirs["logs"] / "5_2_route.json").read_text())
    # the router's own report must be there too and agree
    report = dirs["reports"] / "5_route_drc.rpt"
    if not report.is_file():
        raise ReportError(f"missing: {report}")
    listed = parse_drc_report(report.read_text())
    if listed != count:
        raise ReportError(f"{report.name} lists {listed} violations, the metrics {count}")
    return count


def time_corner(work, dirs, corner):
    lib = need(CORNER_LIBS[corner])
    odb = need(dirs["results"] / "6_final.odb")
    spef = need(dirs["results"] / "6_final.spef")
    sdc = need(FLOW / "constraint.sdc")
    script = Path(work) / f"sta_{corner}.tcl"
    script.write_text(sta_script(odb, spef, sdc, lib))
    log = Path(work) / f"sta_{corner}.log"
    # one stream, so that messages keep their place between the marked lines
    proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=STA_TIMEOUT_S, cwd=work)
    log.write_text(proc.stdout)
    if proc.returncode != 0:
        raise RuntimeError(f"timing at {corner} failed (exit {proc.returncode}); see {log}")
    unannotated = parse_annotation(proc.stdout)
    if unannotated:
        raise ReportError(f"{unannotated} drivers lack parasitics at {corner}; see {log}")
    issues = parse_check_setup(proc.stdout)
    if issues:
        raise ReportError(f"check_setup at {corner}: {issues[0]}; see {log}")
    return parse_sta(proc.stdout)


def main(argv):
    args = [a for a in argv if not a.startswith("--")]
    flags = [a for a in argv if a.startswith("--")]
    if set(flags) - {"--reuse"} or len(args) > 1:
        print(__doc__, file=sys.stderr)
        return 2
    work = args[0] if args else os.environ.get("SIGNOFF_DIR")
    if not work:
        print("logic_flow: give a work folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        if "--reuse" not in flags:
            run_flow(work)
        dirs = results(work)
        violations = route_violations(dirs)
        corners = {corner: time_corner(work, dirs, corner) for corner in CORNER_LIBS}
    except (ReportError, RuntimeError, OSError, subprocess.TimeoutExpired) as err:
        print(f"logic_flow: {err}", file=sys.stderr)
        return 1
    for corner, values in corners.items():
        print(f"# {corner}: setup {values['setup']:.4f} ns, hold {values['hold']:.4f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worse(v['setup'] for v in corners.values()):.4f}")
    print(f"hold_slack_ns = {worse(v['hold'] for v in corners.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
