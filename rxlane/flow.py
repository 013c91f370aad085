"""The logic through the kit's stock OpenROAD flow to a routed block, timed at the slow and fast library corners."""

import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
INPUTS = ROOT / "flow"
DESIGN = "lane_logic"
PLATFORM = "ihp-sg13g2"
VARIANT = "lane"
CORES = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE_LINE = re.compile(r"^Path Type:\s*(\S+)\s*$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$")
AREA_LINE = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$")
CELL_ROW = re.compile(r"^\s+(\S.*?)\s+(\d+)\s+[\d.]+\s*$")


class ReportError(RuntimeError):
    pass


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace").splitlines()


def worst_slack(path, path_type):
    """Return the smallest slack, in ns, of an OpenSTA path report (report_checks).

    Every path in the report must be of path_type ("max" or "min") and end in exactly one slack
    line whose sign agrees with MET or VIOLATED. A report with no path fails, because a check
    that timed nothing has passed nothing.
    """
    lines = read_text(path)
    types = [match.group(1) for match in map(PATH_TYPE_LINE.match, lines) if match]
    slacks = []
    for line in lines:
        match = SLACK_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(1))
        except ValueError:
            raise ReportError(f"{path}: unreadable slack in '{line.strip()}'") from None
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"{path}: slack {value} is marked {match.group(2)}")
        slacks.append(value)

    if not slacks:
        raise ReportError(f"{path}: no path with a slack")
    if len(types) != len(slacks):
        raise ReportError(f"{path}: {len(types)} paths but {len(slacks)} slacks")
    if any(kind != path_type for kind in types):
        raise ReportError(f"{path}: path types {sorted(set(types))}, expected only {path_type}")
    return min(slacks)


def untimed_warnings(path):
    """Return the warnings of an OpenSTA check_setup report, which is empty when every path is timed."""
    return [line.strip() for line in read_text(path) if line.startswith("Warning:")]


def route_violations(log, report):
    """Return the DRC violations left after the detailed router's last iteration.

    The count in its log must agree with the entries of its final DRC report, which is empty
    when the block is clean.
    """
    counts = [int(match.group(1)) for match in map(VIOLATIONS_LINE.search, read_text(log)) if match]
    if not counts:
        raise ReportError(f"{log}: the detailed router never counted its violations")
    entries = sum(1 for line in read_text(report) if line.startswith("violation type:"))
    if entries != counts[-1]:
        raise ReportError(f"{log} counts {counts[-1]} violations, {report} lists {entries}")
    return counts[-1]


def antenna_violations(path):
    """Return the nets that break the antenna rule at the last check_antennas in a log."""
    counts = [int(match.group(1)) for match in map(ANTENNA_LINE.search, read_text(path)) if match]
    if not counts:
        raise ReportError(f"{path}: no antenna check")
    return counts[-1]


def design_area(path):
    """Return (cell area in um2, utilisation in %) from the last report_design_area of a log."""
    found = [match for match in map(AREA_LINE.match, read_text(path)) if match]
    if not found:
        raise ReportError(f"{path}: no design area")
    try:
        return float(found[-1].group(1)), float(found[-1].group(2))
    except ValueError:
        raise ReportError(f"{path}: unreadable design area '{found[-1].group(0)}'") from None


def standard_cells(path):
    """Return the instances of a log's cell type report (report_cell_usage), fill cells left out.

    The rows must add up to the report's total.
    """
    lines = read_text(path)
    try:
        start = next(index for index, line in enumerate(lines) if line.startswith("Cell type report:"))
    except StopIteration:
        raise ReportError(f"{path}: no cell type report") from None
    counts = {}
    for line in lines[start + 1:]:
        match = CELL_ROW.match(line)
        if not match:
            break
        counts[match.group(1)] = int(match.group(2))
    total = counts.pop("Total", None)
    if total is None or sum(counts.values()) != total:
        raise ReportError(f"{path}: the cell type report does not add up to its total")
    return total - counts.get("Fill cell", 0)


def run(command, log, env, folder):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=folder)
    if result.returncode != 0:
        tail = pathlib.Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise ReportError(f"{' '.join(map(str, command[:2]))} ended with {result.returncode}, see {log}")


def flow_environment(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise ReportError("FLOW_HOME does not hold the stock flow's Makefile")
    env = dict(os.environ)
    env.update(WORK_HOME=str(work), FLOW_VARIANT=VARIANT, NUM_CORES=str(CORES),
               DESIGN_CONFIG=str(INPUTS / "config.mk"))
    return pathlib.Path(flow_home), env


def build(work):
    """Run the stock flow to its final stage in work; return its results, reports and logs folders."""
    flow_home, env = flow_environment(work)
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={INPUTS / 'config.mk'}",
               f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={CORES}", "finish"]

    # The flow leaves scratch files in the folder it starts in, so it starts in work.
    run(command, work / "flow.log", env, work)
    tail = pathlib.Path(PLATFORM) / DESIGN / VARIANT
    return work / "results" / tail, work / "reports" / tail, work / "logs" / tail


def time_corner(work, results, corner):
    """Time the routed block at one library corner alone; return (setup, hold) slack in ns."""
    flow_home, env = flow_environment(work)
    reports = work / "timing" / corner
    reports.mkdir(parents=True)
    env.update(TIMING_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]),
               TIMING_ODB=str(results / "6_final.odb"), TIMING_SPEF=str(results / "6_final.spef"),
               TIMING_REPORTS=str(reports), LANE_SDC=str(INPUTS / "constraint.sdc"))
    run(["openroad", "-no_init", "-exit", "-threads", "1", str(INPUTS / "corner_timing.tcl")],
        reports / "openroad.log", env, reports)
    warnings = untimed_warnings(reports / "check_setup.rpt")
    if warnings:
        raise ReportError(f"the constraints leave paths untimed at the {corner} corner: {'; '.join(warnings)}")
    return worst_slack(reports / "setup.rpt", "max"), worst_slack(reports / "hold.rpt", "min")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="work folder, when SIGNOFF_DIR is not set")
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or arguments.folder
    if not folder:
        parser.error("give a work folder or set SIGNOFF_DIR")
    work = pathlib.Path(folder).resolve() / "flow"

    # The flow's make skips every step whose results are already there, so it starts empty.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    start = time.monotonic()
    try:
        results, reports, logs = build(work)
        figures = {}
        for corner in ("slow", "fast"):
            setup, hold = time_corner(work, results, corner)
            figures[f"setup_slack_{corner}_ns"] = f"{setup:.3f}"
            figures[f"hold_slack_{corner}_ns"] = f"{hold:.3f}"
        figures["drc_violations"] = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
        figures["antenna_violations"] = antenna_violations(logs / "5_2_route.log")
        area, utilisation = design_area(logs / "6_report.log")
        figures["cell_area_um2"] = f"{area:.0f}"
        figures["utilisation_pct"] = f"{utilisation:.0f}"
        figures["standard_cells"] = standard_cells(logs / "6_report.log")
    except ReportError as error:
        raise SystemExit(str(error)) from None

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"wall_s = {time.monotonic() - start:.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    sys.exit(main())
