"""The loop bench's preparation at one corner: each band's trim counts, the trim and the fitted
loop at the trimmed code.

    eval "$(python3 -m esparl.dev ss --dir build/loop_trim/ss)" && python3 scripts/loop_trim.py
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esparl import fit  # noqa: E402
from esparl.benches import loop  # noqa: E402
from esparl.spice import Bench, SimulationError  # noqa: E402


def main():
    bench = Bench.from_env()
    setup = loop.prepare(bench)
    model, trim, case = setup["model"], setup["trim"], setup["case"]
    levels = case["vset_levels"]
    print(f"{bench.corner.name}: VSET levels " + ", ".join(f"{level:.4f}" for level in levels) + " V")
    print("| Band | Count at low | Count at mid | Count at high | 32-cycle count at mid |")
    print("|---|---|---|---|---|")
    for band in sorted(int(band) for band in case["bands"]):
        counts = [fit.count(case, band, loop.RATIO, level) for level in levels]
        print(f"| {band} | {counts[0]:.2f} | {counts[1]:.2f} | {counts[2]:.2f} | {counts[1] / 4:.2f} |")
    print(f"trim: band {setup['band']}, chord {trim['chord']:.2f}, TRIM_K {trim['trim_k']} / chord "
          f"{trim['trim_k'] / trim['chord']:.3f}, ICP {setup['code']}; VCTRL {setup['vctrl']:.4f} V, "
          f"Icp {model.icp_up * 1e6:.2f} uA, -3 dB {setup['bandwidth'] / 1e6:.2f} MHz, "
          f"margin {setup['margin']:.1f} deg")
    for code in range(max(0, setup["code"] - 1), min(31, setup["code"] + 1) + 1):
        other = fit.loop_for(case, setup["band"], code, loop.RATIO, vcp=setup["vctrl"])
        _, margin, bandwidth = other.margins(setup["vctrl"])
        print(f"  ICP {code}: -3 dB {bandwidth / 1e6:.2f} MHz, margin {margin:.1f} deg")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"error: {error}")
