import numpy as np
import pytest

from esparl.blocks import pd_mismatch
from esparl.measure import MeasureError
from esparl.spice import Bench, Corner


def test_spread_known_answer():
    offsets = np.array([-30e-12, -10e-12, 10e-12, 30e-12])
    # sample deviation of +-10, +-30: sqrt((900 + 100 + 100 + 900) / 3)
    assert pd_mismatch.spread(offsets) == pytest.approx(np.sqrt(2000 / 3) * 1e-12)
    assert pd_mismatch.spread(offsets[::-1]) == pytest.approx(pd_mismatch.spread(offsets))
    assert pd_mismatch.spread(2 * offsets) == pytest.approx(2 * pd_mismatch.spread(offsets))


@pytest.mark.parametrize("offsets", [[1e-12, 2e-12], [1e-12, np.nan, 2e-12], [[1e-12, 2e-12, 3e-12]]])
def test_spread_refuses_short_or_garbled(offsets):
    with pytest.raises(MeasureError):
        pd_mismatch.spread(offsets)


def test_seeded_deck_order(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.param MC_MM_SWITCH=0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    bench = Bench(header, netlist, tmp_path / "run", Corner("tt", "tt", 1.8, 27, 20))
    text, _ = bench.deck("seed7", "r1 a 0 1k" + pd_mismatch.MISMATCH_ON, "op", ["v(a)"],
                         preamble=pd_mismatch.seed_preamble(7))
    lines = text.splitlines()
    seed = lines.index(".option seed=7")
    include = next(k for k, line in enumerate(lines) if line.startswith(".include") and "header" in line)
    switch = lines.index(".param MC_MM_SWITCH=1")
    # ngspice keeps the first seed option and the last parameter value
    assert seed < include < switch


def test_run_refuses_too_few_seeds():
    with pytest.raises(ValueError):
        pd_mismatch.run(None, count=2)
