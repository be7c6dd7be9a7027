"""Logic bench: ctrl's cocotb bench around the loop plant, and the Icarus reset test."""

import argparse
import ast
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402

SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TESTS = ROOT / "tb" / "test_ctrl.py"
RESET_BENCH = ROOT / "tb" / "ctrl_reset_tb.sv"
RESET_RESULT = re.compile(r"^reset_tb: checks (\d+) failures (\d+)$", re.M)

# the cases whose lock from release is printed, by their label in the testbench
LOCK_CASES = {"tt": "lock_tt_us", "ss": "lock_ss_us", "ff": "lock_ff_us"}


class BenchError(RuntimeError):
    pass


def needed_tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not installed: {', '.join(missing)}")
    try:
        import cocotb  # noqa: F401
        from cocotb_tools.runner import get_runner  # noqa: F401
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None


def case_names(path):
    """Names of the cocotb tests in the bench module, in file order."""
    tree = ast.parse(path.read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise BenchError(f"no cocotb tests in {path}")
    return names


def junit_results(path, expected):
    """Pass or fail for each expected test from cocotb's results file; a missing one is a crash."""
    if not path.exists():
        raise BenchError(f"cocotb wrote no results ({path.name})")
    results = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        name = case.get("name")
        failed = case.find("failure") is not None or case.find("error") is not None
        results[name] = not failed
    missing = [name for name in expected if name not in results]
    if missing:
        raise BenchError(f"cases without a result (the simulation crashed): {', '.join(missing)}")
    return {name: results[name] for name in expected}


def cocotb_cases(folder, chosen=None):
    from cocotb_tools.runner import get_runner

    expected = case_names(TESTS)
    if chosen:
        unknown = [name for name in chosen if name not in expected]
        if unknown:
            raise BenchError(f"no such case: {', '.join(unknown)}")
        expected = chosen
    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=SOURCES, hdl_toplevel="ctrl", build_dir=build, build_args=["-g2012"],
                 timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    results = folder / "results.xml"
    locks = folder / "lock_times.txt"
    for stale in (results, locks):
        if stale.exists():
            stale.unlink()
    # the runner hands its own sys.path to the simulator's Python
    sys.path.insert(0, str(ROOT / "tb"))
    try:
        runner.test(test_module="test_ctrl", hdl_toplevel="ctrl", build_dir=build, test_dir=folder,
                    results_xml=str(results), seed=1, log_file=folder / "cocotb.log", testcase=chosen or None,
                    extra_env={"LOGIC_LOCK_TIMES": str(locks)})
    except SystemExit as error:
        raise BenchError(f"cocotb stopped with {error.code}") from None
    return junit_results(results, expected)


def lock_times(path):
    """Lock from release in us by the testbench's label, None for a run that ended out of lock."""
    if not path.exists():
        raise BenchError(f"the testbench wrote no lock times ({path.name})")
    times = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("\t")
        if len(fields) != 2 or not fields[0]:
            raise BenchError(f"{path.name} line {number} unreadable: {line!r}")
        label, value = fields
        try:
            times[label] = None if value == "none" else float(value)
        except ValueError:
            raise BenchError(f"{path.name} line {number} unreadable: {line!r}") from None
    if not times:
        raise BenchError(f"{path.name} is empty")
    return times


def print_locks(times):
    """The lock time at each corner's own case and the longest over every lock from release."""
    for label, name in LOCK_CASES.items():
        if times.get(label) is None:
            raise BenchError(f"no lock time for the case labelled {label}")
        spice.figure(name, times[label])
    if any(value is None for value in times.values()):
        unlocked = [label for label, value in times.items() if value is None]
        raise BenchError(f"no lock in {', '.join(unlocked)}")
    spice.figure("lock_worst_us", max(times.values()))


def reset_case(folder):
    target = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "ctrl_reset_tb", "-o", str(target), str(RESET_BENCH),
                               *map(str, SOURCES)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(ran.stdout + ran.stderr)
    found = RESET_RESULT.search(ran.stdout)
    if ran.returncode != 0 or not found:
        raise BenchError("the reset test did not finish (reset.log)")
    checks, failures = map(int, found.groups())
    if checks == 0:
        raise BenchError("the reset test checked nothing")
    return failures == 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR or build/runs/logic/bench)")
    parser.add_argument("--cases", help="comma-separated cocotb cases to run alone; exits 1 if any fails")
    arguments = parser.parse_args(argv)
    folder = arguments.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/runs/logic/bench"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    chosen = arguments.cases.split(",") if arguments.cases else None
    try:
        needed_tools()
        results = cocotb_cases(folder, chosen)
        if not chosen:
            results["reset"] = reset_case(folder)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for name, passed in results.items():
        print(f"case {name}: {'pass' if passed else 'FAIL'}")
    if chosen:
        failed = [name for name, passed in results.items() if not passed]
        if failed:
            print(f"logic cases failed: {' '.join(failed)}")
            return 1
        return 0
    spice.figure("failures", sum(not passed for passed in results.values()))
    spice.figure("cases", len(results))
    try:
        print_locks(lock_times(folder / "lock_times.txt"))
    except BenchError as error:
        print(f"lock times not printed: {error}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
