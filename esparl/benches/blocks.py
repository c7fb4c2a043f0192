"""Every block's own testbench at one corner: the project's own block figures."""

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from esparl.benches import run_block, window_of

BLOCKS = ["bias", "pd", "vco", "loop_filter", "fd", "div2", "div345", "qdiv2", "ref_buffer", "out_buffer"]
WORKERS = 3


def run(bench):
    results = {}

    def oscillator():
        results["pd"] = run_block(bench, "pd")
        results["vco"] = run_block(bench, "vco", window=window_of(results["pd"]))

    def single(block):
        results[block] = run_block(bench, block)

    # pd and vco run in series because the vco bench spans the pd's window
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(oscillator)]
        jobs += [pool.submit(single, block) for block in BLOCKS if block not in ("pd", "vco")]
        for job in jobs:
            job.result()

    figures = {}
    for block in BLOCKS:
        figures.update(results[block])
        cpu = sum(results[block]["_cpu_seconds"].values())
        print(f"note: {block} bench {results[block]['_seconds']:.0f} s wall, ngspice CPU {cpu:.0f} s")
    total = sum(sum(result["_cpu_seconds"].values()) for result in results.values())
    print(f"note: ngspice CPU of the whole bench {total:.0f} s")

    # tuning curves for the plot script
    table = results["vco"]["_table"]
    record = {"corner": bench.corner.name, "window": list(window_of(results["pd"])),
              "table": {str(band): [list(map(float, v)), list(map(float, f))]
                        for band, (v, f) in table.items()}}
    (Path(bench.rundir) / "tuning.json").write_text(json.dumps(record))
    return figures
