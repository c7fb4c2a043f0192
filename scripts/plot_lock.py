"""Lock transient plot from a loop bench run folder (lock.json)."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {"late2": "REF 2 ns late", "early8": "REF 8 ns early", "late8": "REF 8 ns late"}


def main(folder, out):
    record = json.loads((Path(folder) / "lock.json").read_text())
    edges = np.array(record["ref_edges"]) * 1e6
    model = np.array(record["model_errors"]) * 1e12
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=True)
    for name, start in record["starts"].items():
        top.plot(np.array(start["ref_edges"]) * 1e6, np.array(start["errors"]) * 1e12, ".", markersize=2,
                 label=LABELS.get(name, name))
    count = min(model.size, edges.size)
    top.plot(edges[:count], model[:count], "-", linewidth=1, label="sampled model, REF 2 ns late")
    top.set_ylabel("REF minus I fall (ps)")
    top.legend(fontsize=7)
    top.grid(True, alpha=0.3)

    # zoom on the settled error, where the starts must agree
    for name, start in record["starts"].items():
        errors = np.array(start["errors"]) * 1e12
        middle.plot(np.array(start["ref_edges"]) * 1e6, errors, ".", markersize=2, label=LABELS.get(name, name))
        middle.axhline(start["static"] * 1e12, linewidth=0.6, color="0.4")
        if start.get("handoff"):
            # where the acquisition at the default tolerance hands over to reltol 1e-4
            middle.axvline(start["ref_edges"][start["handoff"]] * 1e6, linewidth=0.6, linestyle=":",
                           color=middle.lines[-2].get_color())
    statics = [start["static"] * 1e12 for start in record["starts"].values()]
    middle.set_ylim(min(statics) - 50, max(statics) + 50)
    middle.set_ylabel("settled error (ps)")
    middle.grid(True, alpha=0.3)

    bottom.plot(np.array(record["time"]) * 1e6, record["vctrl"], ".-", markersize=2, linewidth=0.8)
    bottom.set_xlabel("time from LOOP_EN (us)")
    bottom.set_ylabel("VCTRL, cycle mean (V)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(f"Esparl lock at 1.0 GHz, {record['corner']} (band {record['band']}, "
                    f"ICP {record['icp_code']}), {record['run'].split(' from ')[0]}, oscillator fitted to the extracted ring", fontsize=9)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
