import importlib.util
from pathlib import Path

import numpy as np
import pytest

from esparl.measure import MeasureError

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "phok_arrival.py"
spec = importlib.util.spec_from_file_location("phok_arrival", SCRIPT)
phok_arrival = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phok_arrival)

RISES = np.array([40e-9, 60e-9, 80e-9])


def test_arrivals_known_answer():
    # PHOK rises 0.8 ns and falls 0.7 ns after REFCLK, edges given in either order
    edges = [40.8e-9, 60.7e-9, 80.8e-9]
    assert phok_arrival.arrivals(RISES, edges) == pytest.approx((0.7e-9, 0.8e-9))
    assert phok_arrival.arrivals(RISES, edges[::-1]) == pytest.approx((0.7e-9, 0.8e-9))


def test_arrivals_reject_a_missing_edge():
    with pytest.raises(MeasureError):
        phok_arrival.arrivals(RISES, [40.8e-9, 60.7e-9])
    with pytest.raises(MeasureError):
        phok_arrival.arrivals(RISES, [])


def test_arrivals_reject_an_edge_late_in_the_cycle():
    # 10.5 ns after the rise is past the falling edge that samples PHOK
    with pytest.raises(MeasureError):
        phok_arrival.arrivals(RISES, [40.8e-9, 70.5e-9, 80.8e-9])
