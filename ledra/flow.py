# ==============================================================================
# flow.py  OpenROAD flow run with its slack and route figures
# ==============================================================================
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
STAGES = Path("sky130hd") / "ledra_digital" / "base"
TIMING_REPORT = "final_timing.rpt"
DRC_REPORT = "5_route_drc.rpt"
ROUTE_LOG = "5_2_route.log"

CORNERS = ("slow", "slow_hot", "fast")
CHECKS = ("setup", "hold")
KEPT = {
    "u_ctrl.u_active": "sky130_fd_sc_hd__buf_1",
    "u_counter.u_code_gate": "sky130_fd_sc_hd__dlclkp_1",
}
LOG_TAIL = 30

SLACK = re.compile(r"-?\d+\.\d+")
COUNT = re.compile(r"\d+")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def report_lines(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: {what} missing")
    return path.read_text(errors="replace").splitlines()


def number(text, pattern, where):
    if not pattern.fullmatch(text):
        raise FlowError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not finite")
    return value


def read_timing(path):
    """Worst paths by (check, corner), kept cells and the cell count and die
    size, from the report that flow/final_timing.tcl writes."""
    paths, kept, values = {}, {}, {}
    ended = False
    for index, line in enumerate(report_lines(path, "timing report"), 1):
        where = f"{path}:{index}"
        fields = line.split()
        if not fields:
            continue
        if ended:
            raise FlowError(f"{where}: text after the end line")
        key, size = fields[0], len(fields)
        if key in CHECKS and size == 5 and fields[1] in CORNERS:
            if (key, fields[1]) in paths:
                raise FlowError(f"{where}: second {key} line for corner {fields[1]}")
            paths[key, fields[1]] = (number(fields[2], SLACK, where), fields[3], fields[4])
        elif key in ("antenna_nets", "cells") and size == 2:
            values[key] = int(number(fields[1], COUNT, where))
        elif key == "die_um" and size == 3:
            values[key] = tuple(number(text, SLACK, where) for text in fields[1:])
        elif key == "kept" and size == 3:
            kept[fields[1]] = fields[2]
        elif key == "check_setup" and size == 2 and fields[1] in ("clean", "warnings"):
            values[key] = fields[1]
        elif key == "end" and size == 1:
            ended = True
        else:
            raise FlowError(f"{where}: unexpected line {line.strip()!r}")
    if not ended:
        raise FlowError(f"{path}: no end line, the report is cut short")
    missing = [f"{check} {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in paths]
    missing += [key for key in ("check_setup", "antenna_nets", "cells", "die_um") if key not in values]
    missing += [f"kept {name}" for name in KEPT if name not in kept]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return paths, kept, values


def read_drc(path):
    """Violations in a detailed-route DRC report: a 'violation type:' line
    each, followed by indented detail lines. An empty report holds none."""
    count = 0
    for index, line in enumerate(report_lines(path, "DRC report"), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and line[0] in " \t" and count:
            continue
        elif line.strip():
            raise FlowError(f"{path}:{index}: unexpected line {line.strip()!r}")
    return count


def route_log_count(path):
    """Violations after the last detailed-route iteration in its log."""
    counts = [int(match.group(1)) for line in report_lines(path, "route log")
              for match in [ROUTE_COUNT.search(line)] if match]
    if not counts:
        raise FlowError(f"{path}: no violation count")
    return counts[-1]


def worst(paths, check):
    """(slack, corner, startpoint, endpoint) of the least slack over the
    corners. A tie goes to the corner listed first."""
    corner = min(CORNERS, key=lambda name: paths[check, name][0])
    slack, start, end = paths[check, corner]
    return slack, corner, start, end


def summary(timing_path, drc_path, route_log_path):
    """Figures and comment lines of one finished flow run."""
    paths, kept, values = read_timing(timing_path)
    # an unconstrained endpoint or port would leave its paths out of the slack
    if values["check_setup"] != "clean":
        raise FlowError(f"{timing_path}: check_setup found unconstrained paths, listed in the final timing log")
    for name, master in KEPT.items():
        if kept[name] != master:
            raise FlowError(f"{timing_path}: {name} is {kept[name]}, not {master}")
    drc = read_drc(drc_path)
    logged = route_log_count(route_log_path)
    if logged != drc:
        raise FlowError(f"{drc_path} lists {drc} violations, {route_log_path} ends with {logged}")

    width, height = values["die_um"]
    comments = [f"{values['cells']} cells, die {width:.2f} x {height:.2f} um ({width * height:.0f} um2)"]
    for check in CHECKS:
        for corner in CORNERS:
            slack, start, end = paths[check, corner]
            comments.append(f"{check} {corner}: {slack:.4f} ns, {start} -> {end}")
    for name in KEPT:
        comments.append(f"kept {name} {kept[name]}")
    comments.append(f"route: {drc} DRC violations, {values['antenna_nets']} antenna nets")

    figures = [("setup_slack_ns", worst(paths, "setup")[0]),
               ("hold_slack_ns", worst(paths, "hold")[0]),
               ("route_violations", drc + values["antenna_nets"])]
    return figures, comments


# ------------------------------------------------------------------------------
# Flow run
# ------------------------------------------------------------------------------

def run_flow(folder):
    """Runs flow/run.sh into folder/orfs, its output in folder/flow.log.
    Returns wall and CPU seconds."""
    work = folder / "orfs"
    log_path = folder / "flow.log"
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT,
                                stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode:
        tail = log_path.read_text(errors="replace").splitlines()[-LOG_TAIL:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"flow script failed with exit code {result.returncode}, log in {log_path}")
    return work, wall, cpu


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work, wall, cpu = run_flow(folder)
    figures, comments = summary(work / "reports" / STAGES / TIMING_REPORT,
                                work / "reports" / STAGES / DRC_REPORT,
                                work / "logs" / STAGES / ROUTE_LOG)
    print(f"# flow: {wall:.0f} s wall, {cpu:.0f} s CPU")
    for line in comments:
        print(f"# {line}")
    for name, value in figures:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
