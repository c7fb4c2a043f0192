"""The drawn phase detector alone: its lock point at the mid code, for the analog configuration
signoff/pd.toml. Its netlist holds the extracted detector only, so the bias block and ref_buffer
come from their own netlists, included beside it with the kit cells that ref_buffer uses."""

from esparl import netlists
from esparl.blocks import pd
from esparl.spice import cpu_note

NEIGHBOURS = ("bias", "ref_buffer")


def with_neighbours(bench, blocks=NEIGHBOURS, drawn=None, library=netlists.kit_library):
    """A copy of the bench whose netlist also holds the bias and ref_buffer, each as the models
    configuration simulates it, and the kit cells that they use."""
    return netlists.with_blocks(bench, blocks, drawn, library, "netlist_with_neighbours.spice")


def run(bench):
    own = with_neighbours(bench)
    schedule = pd.phase_schedule(duty_steps=False)
    _, cycles = pd.charge_sweep(own, schedule, bench.corner.iref_ua)
    print(f"note: {cpu_note(own)}")
    return {"pd_lockpoint_ps": pd.lock_point_ps(cycles)}
