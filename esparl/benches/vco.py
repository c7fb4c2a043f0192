"""The drawn oscillator alone: band 0 at the loop filter's VSET high level, for the analog
configuration signoff/vco.toml. Its netlist holds the extracted oscillator only, so the forced
level comes from the loop filter as the models configuration simulates it, included beside it."""

from esparl import netlists
from esparl.blocks import loop_filter, vco


def with_filter(bench, drawn=None):
    """A copy of the bench whose netlist also holds the loop filter, unless it has it."""
    return netlists.with_blocks(bench, ("loop_filter",), drawn, name="netlist_with_loop_filter.spice")


def run(bench):
    levels, _ = loop_filter.forced_levels(with_filter(bench))
    freqs, _ = vco.simulate_band(bench, 0, [levels["high"]], check_off=False)
    print(f"note: band 0 at the VSET high level, {levels['high']:.4f} V")
    return {"range_high_ghz": freqs[0] / 1e9}
