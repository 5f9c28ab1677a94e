"""Controller through the stock OpenROAD flow"""

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from fintank.cpu import closing_line

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
PLATFORM = "ihp-sg13g2"
DESIGN = "pll_ctrl"
CORNERS = ("slow", "fast")
SIDES = {"max": "setup", "min": "hold"}
DERATE = {"early": 0.95, "late": 1.05}

SECTION = re.compile(r"^==== (\S+)(?: (\S+))? ====$", re.M)
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
STEP = re.compile(r"^Running (\S+)\.tcl, stage (\S+)$")
ELAPSED = re.compile(r"^Elapsed time: \S+\[h:\]min:sec\. CPU time: user ([0-9.]+) sys ([0-9.]+) ", re.M)


class FlowError(RuntimeError):
    pass


def work_folder():
    signoff = os.environ.get("SIGNOFF_DIR")
    return Path(signoff) / "flow" if signoff else ROOT / "build" / "flow"


def flow_folder(work, kind):
    return Path(work) / kind / PLATFORM / DESIGN / "base"


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace")


def read_checks(text):
    """Worst slack in ns by (corner, 'max' or 'min') from the corner report that flow/report.tcl writes:
    one section a corner and side, each with report_checks' worst path of every path group."""
    headers = list(SECTION.finditer(text))
    if not headers:
        raise FlowError("no corner sections")
    worst = {}
    for index, header in enumerate(headers):
        corner, side = header.groups()
        end = headers[index + 1].start() if index + 1 < len(headers) else len(text)
        body = text[header.end():end]
        if corner == "check_setup" and side is None:
            # check_setup's list of what the constraints leave untimed, kept for reading
            continue
        if side not in SIDES:
            raise FlowError(f"section '{header.group(0)}' names no path side")
        if (corner, side) in worst:
            raise FlowError(f"two {corner} {side} sections")
        worst[(corner, side)] = section_worst(body, corner, side)
    missing = [f"{corner} {side}" for corner in CORNERS for side in SIDES if (corner, side) not in worst]
    if missing:
        raise FlowError(f"no section for {', '.join(missing)}")
    return worst


def section_worst(body, corner, side):
    """Worst slack of one section, whose every path must be of its corner and side."""
    paths = body.count("Startpoint:")
    slacks = SLACK.findall(body)
    if not paths:
        raise FlowError(f"{corner} {side}: no paths")
    if len(slacks) != paths:
        raise FlowError(f"{corner} {side}: {paths} paths but {len(slacks)} slack lines")
    if re.findall(r"^Path Type: (\S+)$", body, re.M) != [side] * paths:
        raise FlowError(f"{corner} {side}: a path of another type, or one without its type")
    if re.findall(r"^Corner: (\S+)$", body, re.M) != [corner] * paths:
        raise FlowError(f"{corner} {side}: a path of another corner, or one without its corner")
    values = []
    for number, verdict in slacks:
        value = float(number)
        # A violation too small for the printed digits reads as zero
        if (verdict == "MET") != (value >= 0) or (verdict == "VIOLATED" and value == 0):
            raise FlowError(f"{corner} {side}: slack {number} marked {verdict}")
        values.append(value)
    return min(values)


def read_derate(sdc):
    """(early, late) derate of every delay from the constraints that the final report read."""
    found = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = [word for word in words[1:-1] if word.startswith("-")]
        try:
            value = float(words[-1])
        except ValueError:
            raise FlowError(f"derate line without a value: {line.strip()}") from None
        if len(flags) == 1 and flags[0][1:] in DERATE:
            found[flags[0][1:]] = value
    if set(found) != set(DERATE):
        raise FlowError(f"the final constraints derate only {sorted(found) or 'nothing'} of early and late")
    for key, wanted in DERATE.items():
        if abs(found[key] - wanted) > 1e-6:
            raise FlowError(f"{key} derate {found[key]}, not {wanted}")
    return found["early"], found["late"]


def read_violations(metrics):
    """Violations that the detailed router left, from its metrics."""
    value = json.loads(metrics).get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"detailed route metrics give {value!r} violations")
    return value


def read_size(metrics):
    """(cells, area in um2) of the logic, fill and tap cells left out, from the final metrics."""
    data = json.loads(metrics)
    cells, area = data.get("finish__design__instance__count__stdcell"), data.get("finish__design__instance__area__stdcell")
    if not isinstance(cells, int) or cells <= 0 or not isinstance(area, (int, float)) or area <= 0:
        raise FlowError(f"final metrics give {cells!r} cells and {area!r} um2")
    return cells, float(area)


def flow_cpu(logs):
    """(CPU seconds, runs) of the flow's tool runs, from the time line at the end of each step's log."""
    seconds, runs = 0.0, 0
    for path in sorted(Path(logs).glob("*.log")):
        for user, system in ELAPSED.findall(path.read_text(errors="replace")):
            seconds += float(user) + float(system)
            runs += 1
    return seconds, runs


def run_flow(work):
    """Run flow/run.sh into the work folder, its output in flow.log; raise when it fails."""
    log = work / "flow.log"
    with log.open("w") as handle:
        process = subprocess.Popen([str(SCRIPT), str(work)], cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            handle.write(line)
            step = STEP.match(line.strip())
            if step:
                print(f"flow: step {step[2]} ({step[1]}.tcl)", flush=True)
        process.wait()
    if process.returncode:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(f"  {line}" for line in tail), flush=True)
        raise FlowError(f"the flow exited with {process.returncode}, see {log}")


def report_cpu(work):
    logs = flow_folder(work, "logs")
    seconds, runs = flow_cpu(logs) if logs.is_dir() else (0.0, 0)
    print(closing_line(seconds, runs, "flow"), flush=True)


def measure(work):
    """Print the figures of a finished flow; raise when a report is missing or unreadable."""
    reports, results, logs = (flow_folder(work, kind) for kind in ("reports", "results", "logs"))
    early, late = read_derate(read_text(results / "6_1_fill.sdc"))
    print(f"flow: the final report timed with derates {early} early and {late} late", flush=True)
    worst = read_checks(read_text(reports / "6_corner_checks.rpt"))
    violations = read_violations(read_text(logs / "5_2_route.json"))
    cells, area = read_size(read_text(logs / "6_report.json"))
    for corner in CORNERS:
        for side, check in SIDES.items():
            print(f"{check}_slack_{corner}_ns = {worst[(corner, side)]:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")


def main():
    work = work_folder()
    work.mkdir(parents=True, exist_ok=True)
    print(f"flow: {DESIGN} on {PLATFORM}, work folder {work}", flush=True)
    start = time.time()
    try:
        run_flow(work)
        print(f"flow: finished in {time.time() - start:.0f} s", flush=True)
        measure(work)
    except FlowError as error:
        print(f"flow: {error}", flush=True)
        return 1
    finally:
        report_cpu(work)
    return 0


if __name__ == "__main__":
    sys.exit(main())
