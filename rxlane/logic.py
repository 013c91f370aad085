"""The logic's cocotb bench and reset test in Icarus, with their figures read from cocotb's results."""

import argparse
import os
import pathlib
import resource
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "logic"
TOP = "lane_logic"
SEED = 1
RUNS = {
    "bench": ("test_lane", "failures", "cases"),
    "reset": ("test_reset", "unknown_bits", "checked_bits"),
}


class ResultsError(RuntimeError):
    pass


def read_results(path):
    """Return (cases, names of the failed cases) from a cocotb xUnit results file.

    A case that failed, raised an error or was skipped counts as failed, because a case that did
    not run is not a pass. The file must hold at least one case, and the counts each test suite
    states must agree with its cases.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no results file, so the simulation did not finish")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ResultsError(f"{path}: not a results file ({error})") from None
    if root.tag != "testsuites":
        raise ResultsError(f"{path}: top element is {root.tag}, not testsuites")

    cases = 0
    failed = []
    for suite in root.findall("testsuite"):
        suite_cases = suite.findall("testcase")
        suite_failed = [case for case in suite_cases
                        if case.find("failure") is not None or case.find("error") is not None]
        suite_skipped = [case for case in suite_cases if case.find("skipped") is not None]
        try:
            stated = [int(suite.get(key)) for key in ("tests", "failures", "errors", "skipped")]
        except (TypeError, ValueError):
            raise ResultsError(f"{path}: test suite {suite.get('name')} has no readable counts") from None
        counted = [len(suite_cases), len(suite_failed), len(suite_skipped)]
        if [stated[0], stated[1] + stated[2], stated[3]] != counted:
            raise ResultsError(f"{path}: test suite {suite.get('name')} states tests, failures, errors and "
                               f"skipped {stated}, which its cases do not bear out")
        for case in suite_cases:
            name = case.get("name")
            if not name:
                raise ResultsError(f"{path}: a test case has no name")
            if case in suite_failed or case in suite_skipped:
                failed.append(f"{suite.get('name')}.{name}")
        cases += len(suite_cases)
    if cases == 0:
        raise ResultsError(f"{path}: no test case")
    return cases, failed


def simulate(test_module, folder, testcase=None, extra_env=None):
    """Build the RTL and run one cocotb module, or some of its cases, in Icarus; return the results file."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise ResultsError("cocotb is not installed, so the logic cannot be simulated") from None

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ResultsError("rtl/ holds no SystemVerilog source")
    for path in (str(BENCHES), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)

    runner = get_runner("icarus")
    build = folder / "build"
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_args=["-g2012"], build_dir=build,
                     timescale=("1ns", "1ps"), always=True)
    except subprocess.CalledProcessError:
        raise ResultsError("Icarus did not compile rtl/") from None
    results = folder / f"{test_module}.xml"

    # The runner exits when the simulator does, and a missing results file then says so.
    try:
        runner.test(hdl_toplevel=TOP, test_module=test_module, build_dir=build, test_dir=folder,
                    results_xml=str(results), seed=SEED, testcase=testcase, extra_env=extra_env or {})
    except SystemExit as error:
        print(f"simulator ended with {error.code}", file=sys.stderr)
    return results


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=sorted(RUNS))
    arguments = parser.parse_args(argv)
    test_module, failed_name, total_name = RUNS[arguments.run]

    with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or scratch) / arguments.run
        folder.mkdir(parents=True, exist_ok=True)
        try:
            cases, failed = read_results(simulate(test_module, folder))
        except ResultsError as error:
            raise SystemExit(str(error)) from None

    print(f"{failed_name} = {len(failed)}")
    print(f"{total_name} = {cases}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    for name in failed:
        print(f"failed: {name}", file=sys.stderr)


if __name__ == "__main__":
    sys.exit(main())
