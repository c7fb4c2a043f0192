"""Oscillator tuning curves over the VSET span, from tuning bench run folders (tuning.json).

    python3 scripts/plot_tuning.py RUNDIR_TT RUNDIR_SS RUNDIR_FF doc/plots/tuning.png
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def load(folder):
    path = Path(folder) / "tuning.json"
    if not path.is_file():
        raise SystemExit(f"{path} does not exist: run the tuning bench first")
    record = json.loads(path.read_text())
    for key in ("corner", "window", "span", "table"):
        if key not in record:
            raise SystemExit(f"{path} has no {key}: is it from the tuning bench?")
    return record


def main(folders, out):
    records = [load(folder) for folder in folders]
    figure, axes = plt.subplots(1, len(records), figsize=(4.0 * len(records), 4.0), sharey=True,
                                squeeze=False)
    for axis, record in zip(axes[0], records):
        bands = sorted(record["table"].items(), key=lambda item: int(item[0]))
        for band, (volts, freqs) in bands:
            axis.plot(volts, [f / 1e9 for f in freqs], linewidth=0.9, marker=".", markersize=3,
                      color=plt.cm.viridis(int(band) / max(1, len(bands) - 1)),
                      label=band if int(band) % 5 == 0 else None)
        axis.axvspan(*record["span"], color="orange", alpha=0.12, label="VSET span")
        for volts in record["window"]:
            axis.axvline(volts, color="grey", linestyle=":", linewidth=0.8)
        for target in (0.6, 1.0):
            axis.axhline(target, color="black", linewidth=0.5)
        low, high = record["span"]
        axis.set_xlim(min(record["window"][0], low) - 0.05, max(record["window"][1], high) + 0.05)
        axis.set_title(f"{record['corner']}, extracted oscillator, VSET {low:.3f} to {high:.3f} V", fontsize=9)
        axis.set_xlabel("VCTRL (V)")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    figure.suptitle("Oscillator bands over the VSET span (shaded) inside the converter's 1% window "
                    "(dotted), tuning bench", fontsize=9)
    axes[0][0].legend(title="band", fontsize=7)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    main(sys.argv[1:-1], sys.argv[-1])
