"""Sign-off bench of esparl_ctrl: the Icarus reset test and the cocotb bench closed around
the fixed model case."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from esparl import cosim

CASE = cosim.ROOT / "tests" / "cases" / "model_case_tt.json"
RESET_TB = cosim.TB / "esparl_ctrl_reset_tb.sv"
BENCH_MODULE = "ctrl_bench"
RATIOS = (12, 16, 20)


class BenchError(RuntimeError):
    pass


def netlist_present(env):
    """The bench needs no analog netlist, but it checks that signoff handed one over."""
    path = env.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file() or not Path(path).read_text().strip():
        raise BenchError(f"SIGNOFF_NETLIST ({path}) is missing or empty")


def reset_test(rundir):
    """Compiles and runs the reset testbench; returns the unknown output bits it counted."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    program = rundir / "reset.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(program), "-s", "esparl_ctrl_reset_tb",
         str(RESET_TB), *map(str, cosim.sources())],
        capture_output=True, text=True)
    (rundir / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test; see {rundir / 'build.log'}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True,
                         cwd=rundir)
    (rundir / "sim.log").write_text(run.stdout + run.stderr)
    return unknowns_of(run.stdout, run.returncode)


def unknowns_of(output, returncode):
    """The reset test's count. It exits 1 on a count above zero, and any other exit means
    that it did not run to the end."""
    found = re.findall(r"^reset_unknowns = (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the reset test printed no single count")
    unknowns = int(found[0])
    if returncode != (1 if unknowns else 0):
        raise BenchError(f"the reset test exited {returncode} with {unknowns} unknown bits")
    return unknowns


def results_of(path):
    """Test name to passed, from cocotb's results file."""
    if not Path(path).is_file():
        raise BenchError(f"cocotb left no results file at {path}")
    outcome = {}
    for test in ElementTree.parse(path).getroot().iter("testcase"):
        failed = test.find("failure") is not None or test.find("error") is not None
        outcome[test.get("name")] = not failed
    if not outcome:
        raise BenchError(f"{path} lists no test")
    return outcome


def closed_loop(rundir, case_path):
    """Runs every case of the cocotb bench; returns (cases, failures, records)."""
    rundir = Path(rundir)
    records_dir = rundir / "cases"
    shutil.rmtree(records_dir, ignore_errors=True)
    build_dir = cosim.build(rundir / "sim_build")
    results = cosim.simulate(rundir, BENCH_MODULE, {"ESPARL_BENCH_CASE": str(case_path),
                                                    "ESPARL_BENCH_DIR": str(records_dir)},
                             build_dir=build_dir)
    outcome = results_of(results)
    failures, records = tally(outcome, records_dir)
    return len(outcome), failures, records


def tally(outcome, records_dir):
    """Failed checks over every case; a failed case with no failed check counts once."""
    records = {}
    failures = 0
    for name, passed in outcome.items():
        path = records_dir / f"{name}.json"
        if not path.is_file():
            # a case that crashed before its checks still counts as a miss
            records[name] = {"case": name, "checks": [], "figures": {}}
            failures += 1
            continue
        record = json.loads(path.read_text())
        records[name] = record
        missed = sum(1 for item in record["checks"] if not item["passed"])
        failures += missed if missed or passed else 1
    return failures, records


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", default=str(CASE), help="model case (JSON)")
    args = parser.parse_args(argv)
    started = time.process_time()
    try:
        netlist_present(os.environ)
        if "SIGNOFF_DIR" not in os.environ:
            raise BenchError("SIGNOFF_DIR is not set")
        case_path = Path(args.case).resolve()
        if not case_path.is_file():
            raise BenchError(f"the model case {case_path} is missing")
        rundir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        unknowns = reset_test(rundir / "reset")
        cases, failures, records = closed_loop(rundir / "cocotb", case_path)
    except (BenchError, RuntimeError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name, record in records.items():
        for item in record["checks"]:
            if not item["passed"]:
                print(f"miss {name}: {item['check']} ({item['detail']})", file=sys.stderr)
        if not record["checks"]:
            print(f"miss {name}: the case stopped before its checks", file=sys.stderr)

    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknowns = {unknowns}")
    for ratio in RATIOS:
        figures = records.get(f"lock_n{ratio}", {}).get("figures", {})
        for key in ("lock_us", "band", "icp"):
            if figures.get(key) is not None:
                print(f"{key}_n{ratio} = {figures[key]:.6g}")
    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print(f"logic_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
