"""Lock transient plot from a loop bench run folder (lock.json)."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(folder, out):
    record = json.loads((Path(folder) / "lock.json").read_text())
    edges = np.array(record["ref_edges"]) * 1e6
    errors = np.array(record["errors"]) * 1e12
    model = np.array(record["model_errors"]) * 1e12
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(edges, errors, ".", markersize=3, label=record["run"])
    count = min(model.size, edges.size)
    top.plot(edges[:count], model[:count], "-", linewidth=1, label="sampled model")
    top.set_ylabel("REF minus I fall (ps)")
    top.legend(fontsize=7)
    top.grid(True, alpha=0.3)
    bottom.plot(np.array(record["time"]) * 1e6, record["vctrl"], ".-", markersize=2, linewidth=0.8)
    bottom.set_xlabel("time from LOOP_EN (us)")
    bottom.set_ylabel("VCTRL, cycle mean (V)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(f"Esparl lock from REF 2 ns late, 1.0 GHz, {record['corner']} "
                    f"(band {record['band']}, ICP {record['icp_code']}), schematic", fontsize=9)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
