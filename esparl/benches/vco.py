"""The drawn oscillator alone: band 0 at the loop filter's VSET high level, for the analog
configuration signoff/vco.toml. Its netlist holds the extracted oscillator only, so the forced
level comes from the loop_filter schematic, included beside it."""

from pathlib import Path

from esparl.blocks import loop_filter, vco
from esparl.spice import Bench

ROOT = Path(__file__).resolve().parents[2]
FILTER = ROOT / "analog" / "loop_filter.spice"


def with_filter(bench):
    """A copy of the bench whose netlist also holds the loop_filter schematic, unless it has it."""
    text = Path(bench.netlist).read_text()
    if ".subckt loop_filter" in text.lower():
        return bench
    combined = Path(bench.rundir) / "netlist_with_loop_filter.spice"
    combined.parent.mkdir(parents=True, exist_ok=True)
    combined.write_text(f".include {bench.netlist}\n.include {FILTER}\n")
    return Bench(bench.header, combined, bench.rundir, bench.corner, bench.seed)


def run(bench):
    levels, _ = loop_filter.forced_levels(with_filter(bench))
    freqs, _ = vco.simulate_band(bench, 0, [levels["high"]], check_off=False)
    print(f"note: band 0 at the VSET high level, {levels['high']:.4f} V")
    return {"range_high_ghz": freqs[0] / 1e9}
