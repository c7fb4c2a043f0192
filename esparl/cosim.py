"""esparl_ctrl in Icarus under cocotb, closed around the loop model."""

import json
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TB = ROOT / "tb"
TOP = "esparl_ctrl"
HOLD_CYCLES = 256


def trim_code(trim_k, mid, side):
    """ICP code that the trim sets: ICP + 1 = round(trim_k / |side - mid|), halves rounded
    up, clamped to 0..31."""
    chord = abs(int(side) - int(mid))
    if chord == 0:
        return 31
    return min(max((2 * trim_k + chord) // (2 * chord) - 1, 0), 31)


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not any(path.stem == TOP for path in files):
        raise FileNotFoundError(f"{TOP}.sv is not in {RTL}")
    return files


def paths():
    for path in (str(ROOT), str(TB)):
        if path not in sys.path:
            sys.path.append(path)


def build(build_dir, parameters=None):
    """Compiles esparl_ctrl for Icarus into build_dir; every run of a bench can share it."""
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    paths()
    sim = get_runner("icarus")
    sim.build(sources=sources(), hdl_toplevel=TOP, build_dir=build_dir,
              timescale=("1ps", "1ps"), parameters=parameters or {}, always=True,
              log_file=build_dir / "build.log")
    if not (build_dir / "sim.vvp").is_file():
        raise RuntimeError(f"the Icarus build left no sim.vvp in {build_dir}; see build.log")
    return build_dir


def simulate(rundir, module, env, testcase=None, parameters=None, build_dir=None):
    """Runs one cocotb test module in rundir, on the build in build_dir or, without one, on
    its own build in rundir/sim_build; returns the results file. Raises if the simulator
    itself fails."""
    from cocotb_tools.runner import get_runner

    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    if build_dir is None:
        build_dir = build(rundir / "sim_build", parameters)
    build_dir = Path(build_dir).resolve()
    if not (build_dir / "sim.vvp").is_file():
        raise RuntimeError(f"no Icarus build in {build_dir}")
    paths()
    sim = get_runner("icarus")
    try:
        return sim.test(hdl_toplevel=TOP, hdl_toplevel_lang="verilog", test_module=module,
                        testcase=testcase, build_dir=build_dir, test_dir=rundir,
                        extra_env=env, results_xml=str(rundir / "results.xml"),
                        log_file=rundir / "sim.log")
    except SystemExit as error:
        raise RuntimeError(f"the simulation in {rundir} failed ({error.code}); see sim.log") from None


def run_locks(case, starts, rundir, cycles=1500, build_dir=None):
    """Start-ups from reset release in enable mode, one cocotb test each in a single Icarus
    session, for every (nsel, start phase) in starts. Returns one dict a start with locked,
    lock_us, band, icp, cal_fail and search_fail (band and icp as left at LOCK). A lock
    counts only once LOCK has held for HOLD_CYCLES at the right count with cal_fail
    clear, and lock_us is the time of its rising edge."""
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    given = rundir / "cosim_input.json"
    results = rundir / "cosim_results"
    shutil.rmtree(results, ignore_errors=True)
    results.mkdir()
    starts = [{"nsel": int(nsel), "start_phase": float(phase)} for nsel, phase in starts]
    given.write_text(json.dumps({"case": case, "starts": starts, "cycles": int(cycles),
                                 "hold_cycles": HOLD_CYCLES}))
    simulate(rundir, "cosim_lock", {"ESPARL_COSIM_INPUT": str(given),
                                    "ESPARL_COSIM_RESULT": str(results)}, build_dir=build_dir)
    figures = []
    for index in range(len(starts)):
        path = results / f"start{index}.json"
        if not path.is_file():
            raise RuntimeError(f"start {index} of the lock runs in {rundir} wrote no result; see sim.log")
        result = json.loads(path.read_text())
        if result.pop("unknown_cycles"):
            raise RuntimeError(f"esparl_ctrl drove unknown outputs in start {index} in {rundir}")
        figures.append(result)
    return figures


def run_lock(case, nsel, start_phase, rundir, cycles=1500, build_dir=None):
    """One start-up of run_locks."""
    return run_locks(case, [(nsel, start_phase)], rundir, cycles, build_dir)[0]
