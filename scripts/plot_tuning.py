"""Oscillator tuning curves from a blocks bench run folder (tuning.json)."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(folders, out):
    figure, axes = plt.subplots(1, len(folders), figsize=(4.0 * len(folders), 4.0), sharey=True,
                                squeeze=False)
    for axis, folder in zip(axes[0], folders):
        record = json.loads((Path(folder) / "tuning.json").read_text())
        bands = sorted(record["table"].items(), key=lambda item: int(item[0]))
        for band, (volts, freqs) in bands:
            axis.plot(volts, [f / 1e9 for f in freqs], linewidth=0.9,
                      color=plt.cm.viridis(int(band) / max(1, len(bands) - 1)),
                      label=band if int(band) % 5 == 0 else None)
        for volts in record["window"]:
            axis.axvline(volts, color="grey", linestyle=":", linewidth=0.8)
        for target in (0.6, 1.0):
            axis.axhline(target, color="black", linewidth=0.5)
        axis.set_title(f"{record['corner']}, schematic", fontsize=9)
        axis.set_xlabel("VCTRL (V)")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    figure.suptitle("Oscillator bands over the converter's 1% window (dotted), blocks bench", fontsize=9)
    axes[0][0].legend(title="band", fontsize=7)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1:-1], sys.argv[-1])
