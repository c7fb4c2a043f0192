"""Block benches: each module's run(bench, **given) returns its figures."""


def standalone(run):
    """Run one block bench at the corner that SIGNOFF_* (or esparl.dev) sets, and print it."""
    from esparl.benches import print_figures
    from esparl.spice import Bench

    print_figures(run(Bench.from_env()))
