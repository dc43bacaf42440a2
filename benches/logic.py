#!/usr/bin/env python3
"""Logic bench: lacus_ctrl in Icarus, closed around lacus.model through cocotb"""
import argparse
import json
import os
import pathlib
import resource
import shutil
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import bench  # noqa: E402

TESTS = ROOT / "tests" / "logic"
RTL = ["lacus_pkg", "ctrl_sync", "ctrl_counter", "ctrl_window", "ctrl_trim", "ctrl_lock", "ctrl_vi_window",
       "ctrl_regs", "ctrl_sequencer", "lacus_ctrl"]
TRIM_TABLE = ROOT / "rtl" / "lacus_trim_table.svh"
MODULES = ["test_lacus_ctrl", "test_reset"]
CORNERS = ("tt", "ss", "ff")


class ResultError(RuntimeError):
    pass


def run_folder():
    base = os.environ.get("SIGNOFF_DIR")
    path = (pathlib.Path(base) if base else ROOT / "build" / "runs") / "logic"
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


def parse_junit(path):
    """Cases of a cocotb results file as (name, passed)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultError(f"{path} is missing")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise ResultError(f"{path} is not readable XML: {error}") from error
    cases = []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultError(f"{path} holds a test case with no name")
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        cases.append((name, not (failed or skipped)))
    if not cases:
        raise ResultError(f"{path} holds no test case")
    return cases


def parse_checks(path):
    """Checks the cases recorded, one JSON object a line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultError(f"{path} is missing")
    checks = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            check = json.loads(line)
        except json.JSONDecodeError as error:
            raise ResultError(f"{path}:{number} is not JSON: {error}") from error
        if not isinstance(check, dict) or not isinstance(check.get("case"), str) \
                or not isinstance(check.get("check"), str) or not isinstance(check.get("passed"), bool):
            raise ResultError(f"{path}:{number} lacks case, check or passed")
        checks.append(check)
    if not checks:
        raise ResultError(f"{path} holds no check")
    return checks


def summarise(cases, checks):
    """Cases, failed checks with crashed or empty cases, and unknown outputs of the reset test."""
    crashed = [name for name, passed in cases if not passed]
    checked = {check["case"] for check in checks}
    empty = [name for name, passed in cases if passed and not any(case.startswith(name) for case in checked)]
    unknown = [check["unknown_outputs"] for check in checks if "unknown_outputs" in check]
    if len(unknown) != 1 or not isinstance(unknown[0], int) or isinstance(unknown[0], bool) or unknown[0] < 0:
        raise ResultError("the reset test recorded no single count of unknown outputs")
    failed = [check for check in checks if not check["passed"]]
    return dict(cases=len(cases), failures=len(failed) + len(crashed) + len(empty),
                unknown_outputs=unknown[0], crashed=crashed, empty=empty, failed=failed)


def simulate(folder, blocks, chosen):
    """Build lacus_ctrl and run the test modules; the results files they leave."""
    from cocotb_tools.runner import get_runner

    if not TRIM_TABLE.is_file():
        raise ResultError(f"{TRIM_TABLE} is missing; python3 -m lacus.model --trim-table writes it")
    for path in (str(TESTS), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    os.environ["LOGIC_CHECKS"] = str(folder / "checks.jsonl")
    os.environ["LOGIC_BLOCKS"] = blocks
    os.environ.setdefault("COCOTB_LOG_LEVEL", "WARNING")
    os.environ.setdefault("GPI_LOG_LEVEL", "WARNING")
    runner = get_runner("icarus")
    print("logic: building lacus_ctrl in Icarus", flush=True)
    runner.build(sources=[ROOT / "rtl" / f"{name}.sv" for name in RTL], includes=[ROOT / "rtl"],
                 hdl_toplevel="lacus_ctrl", build_dir=folder / "sim", build_args=["-g2012"],
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    results = []
    for module in MODULES:
        print(f"logic: running {module}", flush=True)
        path = folder / f"{module}.xml"
        runner.test(test_module=module, hdl_toplevel="lacus_ctrl", build_dir=folder / "sim", test_dir=folder,
                    results_xml=str(path), testcase=chosen or None)
        results.append(path)
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", choices=("measured", "synthetic"), default="measured",
                        help="tests/cases/blocks_CORNER.json, or the model's synthetic loop-budget blocks")
    parser.add_argument("--case", action="append", help="run only this case (and the reset test)")
    arguments = parser.parse_args()
    bench.check_setup(tools=("iverilog", "vvp"), kit=False, modules=("cocotb_tools",))
    started = time.time()
    folder = run_folder()
    if arguments.blocks == "measured":
        missing = [corner for corner in CORNERS if not (ROOT / "tests" / "cases" / f"blocks_{corner}.json").is_file()]
        if missing:
            print(f"logic: tests/cases/blocks_{missing[0]}.json is missing", flush=True)
            return 1
    print(f"logic: {arguments.blocks} blocks, run folder {folder}", flush=True)
    chosen = arguments.case + ["reset_outputs"] if arguments.case else None
    try:
        results = simulate(folder, arguments.blocks, chosen)
        cases = [case for path in results for case in parse_junit(path)]
        summary = summarise(cases, parse_checks(folder / "checks.jsonl"))
    except (ResultError, SystemExit, OSError, RuntimeError) as error:
        print(f"logic: the simulation did not run to its end: {error}", flush=True)
        return 1

    for check in summary["failed"]:
        print(f"logic: failed {check['case']}: {check['check']} {check.get('detail', '')}".rstrip())
    for name in summary["crashed"]:
        print(f"logic: case {name} stopped with an error (see {folder})")
    for name in summary["empty"]:
        print(f"logic: case {name} recorded no check")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(item.ru_utime + item.ru_stime for item in usage) / 60
    print(f"failures = {summary['failures']}")
    print(f"cases = {summary['cases']}")
    print(f"unknown_outputs = {summary['unknown_outputs']}")
    print(f"cpu_minutes = {cpu:.2f}")
    print(f"logic: done in {time.time() - started:.0f} s", flush=True)
    return 1 if summary["crashed"] else 0


if __name__ == "__main__":
    sys.exit(bench.exit_code(main, "logic"))
