"""esparl_ctrl in Icarus under cocotb, closed around the loop model."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TB = ROOT / "tb"
TOP = "esparl_ctrl"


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


def runner(rundir, parameters=None):
    """Builds (or reuses) the simulation in rundir/sim_build and returns the runner."""
    from cocotb_tools.runner import get_runner

    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    for path in (str(ROOT), str(TB)):
        if path not in sys.path:
            sys.path.append(path)
    sim = get_runner("icarus")
    sim.build(sources=sources(), hdl_toplevel=TOP, build_dir=rundir / "sim_build",
              timescale=("1ps", "1ps"), parameters=parameters or {},
              log_file=rundir / "build.log")
    return sim


def simulate(rundir, module, env, testcase=None, parameters=None):
    """Runs one cocotb test module; returns the results file. Raises if the simulator
    itself fails."""
    rundir = Path(rundir).resolve()
    sim = runner(rundir, parameters)
    try:
        return sim.test(hdl_toplevel=TOP, test_module=module, testcase=testcase,
                        build_dir=rundir / "sim_build", test_dir=rundir,
                        extra_env=env, results_xml=str(rundir / "results.xml"),
                        log_file=rundir / "sim.log")
    except SystemExit as error:
        raise RuntimeError(f"the simulation in {rundir} failed ({error.code}); see sim.log") from None


def run_lock(case, nsel, start_phase, rundir, cycles=1500):
    """Start-up from reset release in enable mode with CTRL.nsel = nsel. Returns locked,
    lock_us, band, icp, cal_fail and search_fail (band and icp as left at LOCK)."""
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    given = rundir / "cosim_input.json"
    result = rundir / "cosim_result.json"
    given.write_text(json.dumps({"case": case, "nsel": int(nsel),
                                 "start_phase": float(start_phase), "cycles": int(cycles)}))
    if result.exists():
        result.unlink()
    simulate(rundir, "cosim_lock", {"ESPARL_COSIM_INPUT": str(given),
                                    "ESPARL_COSIM_RESULT": str(result)})
    if not result.exists():
        raise RuntimeError(f"the lock run in {rundir} wrote no result; see sim.log")
    figures = json.loads(result.read_text())
    if figures.pop("unknown_cycles"):
        raise RuntimeError(f"esparl_ctrl drove unknown outputs in {rundir}")
    return figures
