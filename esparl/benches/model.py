"""Loop bandwidth, margins and lock time after trim, from the model fitted at this corner."""

import json
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from esparl import cosim, fit
from esparl.model import RATIOS, T_REF
from esparl.spice import SimulationError, process_cpu_seconds

PHASES = 8
WORKERS = 4
CYCLES = 1500


def lock_cases(case, starts, rundir, build_dir):
    return cosim.run_locks(case, starts, rundir, cycles=CYCLES, build_dir=build_dir)


def loop_figures(case, nsel, band, icp):
    """Bandwidth, margin and frequency-loop margin of the model at the lock point."""
    ratio = RATIOS[nsel]
    volts = fit.lock_point(case, band, ratio)
    loop = fit.loop_for(case, band, icp, ratio, vcp=volts)
    _, margin, bandwidth = loop.margins(volts)
    _, fll_margin, _ = loop.margins(volts, frequency_detector=True)
    return {"bw_mhz": bandwidth / 1e6, "pm_deg": margin, "fll_pm_deg": fll_margin}


def run(bench):
    case, stand_ins, _ = fit.fit(bench, workers=1)
    (Path(bench.rundir) / "model_case.json").write_text(json.dumps(case, indent=1) + "\n")
    for item in stand_ins:
        print(f"note: model fit stand-in: {item}")

    # One Icarus build, then the starts in one session a worker. A session costs about
    # 1.7 CPU seconds to start, against about 0.8 s for a start-up in it (tt).
    build_dir = cosim.build(Path(bench.rundir) / "cosim" / "sim_build")
    jobs = [(nsel, index / PHASES) for nsel in sorted(RATIOS) for index in range(PHASES)]
    groups = [list(range(worker, len(jobs), WORKERS)) for worker in range(WORKERS)]
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(lock_cases, case, [jobs[index] for index in group],
                               str(Path(bench.rundir) / "cosim" / f"session{worker}"),
                               str(build_dir))
                   for worker, group in enumerate(groups)]
        results = [None] * len(jobs)
        for group, future in zip(groups, futures):
            for index, result in zip(group, future.result()):
                results[index] = result

    print("note: bw_mhz, pm_deg, fll_pm_deg and lock_us come from the fitted model, "
          "closed around esparl_ctrl for lock_us; pm_deg includes half a reference period of delay")
    figures = {"bw_mhz": [], "pm_deg": [], "fll_pm_deg": [], "lock_us": []}
    failed = []
    for (nsel, phase), result in zip(jobs, results):
        tag = f"N = {RATIOS[nsel]}, start phase {phase:.3f}"
        if not result.get("locked") or result.get("lock_us") is None:
            failed.append(f"{tag}: no lock held {cosim.HOLD_CYCLES} cycles within {CYCLES} cycles "
                          f"({CYCLES * T_REF * 1e6:.0f} us) of the enable ({result.get('refused')}), "
                          f"cal_fail {result.get('cal_fail')}, search_fail {result.get('search_fail')}")
            continue
        loop = loop_figures(case, nsel, result["band"], result["icp"])
        print(f"note: {tag}: band {result['band']}, ICP {result['icp']}, lock {result['lock_us']:.2f} us, "
              f"-3 dB {loop['bw_mhz']:.2f} MHz, margin {loop['pm_deg']:.1f} deg, "
              f"FD on {loop['fll_pm_deg']:.1f} deg, LOCK rises {result['lock_rises']}")
        for name, value in loop.items():
            figures[name].append(value)
        figures["lock_us"].append(float(result["lock_us"]))
    used = process_cpu_seconds()
    print(f"note: model bench CPU {used:.0f} s, block runs and cocotb cases included")
    if failed:
        raise SimulationError("the model did not lock: " + "; ".join(failed))
    return figures
