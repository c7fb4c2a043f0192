"""Phase noise at 1.0 GHz by source, from a noise bench run folder (noise.json).

    python3 scripts/plot_noise.py build/signoff/esparl.sim.noise/spec/noise/ss doc/plots/phase_noise_ss.png
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {
    "oscillator": "ring devices (ISF)",
    "oscillator_bias": "ring mirror (NB, PB)",
    "converter": "pd converter",
    "r1": "R1",
    "r3": "R3",
    "dividers": "dividers",
    "ref_buffer": "ref_buffer",
    "out_buffer": "out_buffer",
}


def load(folder):
    path = Path(folder) / "noise.json"
    if not path.is_file():
        raise SystemExit(f"{path} does not exist: run the noise bench first")
    record = json.loads(path.read_text())
    for key in ("corner", "offset_hz", "closed_loop_dbc", "total_dbc", "jitter_ps"):
        if key not in record:
            raise SystemExit(f"{path} has no {key}: is it from the noise bench?")
    return record


def main(folder, out):
    record = load(folder)
    offsets = record["offset_hz"]
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for index, (name, values) in enumerate(record["closed_loop_dbc"].items()):
        axis.semilogx(offsets, values, linewidth=1.0, color=plt.cm.tab10(index),
                      label=f"{LABELS.get(name, name)}, {record['jitter_ps'][name]:.2f} ps")
    axis.semilogx(offsets, record["total_dbc"], color="black", linewidth=1.6,
                  label=f"total, {record['jitter_ps']['total']:.2f} ps")
    axis.set_xlim(offsets[0], offsets[-1])
    axis.set_ylim(-160, -70)
    axis.set_xlabel("offset from 1.0 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Closed-loop phase noise by source at {record['corner']} (estimate)", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
