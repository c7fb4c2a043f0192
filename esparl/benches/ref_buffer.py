"""The drawn reference buffer alone: REFI to REFL skew at 30, 50 and 70% reference duty, for
the analog configuration signoff/ref_buffer.toml. Its netlist holds the extracted buffer only,
so the fd on REFI and the pd on REFL are included beside it, each as the models configuration
simulates it, with the kit cells that they use."""

from concurrent.futures import ThreadPoolExecutor

from esparl import netlists
from esparl.blocks import ref_buffer
from esparl.spice import cpu_note

LOADS = ("fd", "pd")


def with_loads(bench, drawn=None, library=netlists.kit_library):
    """A copy of the bench whose netlist also holds the fd and pd, each as the models
    configuration simulates it, and the kit cells that they use."""
    return netlists.with_blocks(bench, LOADS, drawn, library, "netlist_with_loads.spice")


def run(bench):
    loaded = with_loads(bench)
    with ThreadPoolExecutor(max_workers=len(ref_buffer.DUTIES)) as pool:
        results = list(pool.map(lambda duty: ref_buffer.duty_run(loaded, duty), ref_buffer.DUTIES))
    for duty, result in zip(ref_buffer.DUTIES, results):
        print(f"note: {duty:.0%} duty: skew {result['skew_ps']:.2f} ps, "
              f"REF to REFL {result['refl_delay_ps']:.1f} ps, REF to REFCLK {result['refclk_delay_ps']:.1f} ps")
    print(f"note: {cpu_note(loaded)}")
    return {"ref_skew_ps": max(result["skew_ps"] for result in results)}
