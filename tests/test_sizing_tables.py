import importlib.util
from pathlib import Path

import numpy as np
import pytest

from esparl.measure import MeasureError

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "sizing_tables.py"
spec = importlib.util.spec_from_file_location("sizing_tables", SCRIPT)
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


# gm/ID

def test_gm_id_square_law():
    vgs = np.arange(0.7, 1.8, 0.01)
    current = 1e-4 * (vgs - 0.5) ** 2
    assert tables.gm_id(vgs, current) == pytest.approx(2 / (vgs - 0.5), rel=1e-3)


def test_gm_id_subthreshold_exponential():
    vgs = np.arange(0.0, 0.4, 0.01)
    current = 1e-12 * np.exp(vgs / (1.4 * 0.02585))
    ratio = tables.gm_id(vgs, current)
    # A 10 mV difference reads about 1.3% high on an exponential, and the one-sided ends about 3% low.
    assert ratio[1:-1] == pytest.approx(1 / (1.4 * 0.02585), rel=0.015)
    assert ratio[[0, -1]] == pytest.approx(1 / (1.4 * 0.02585), rel=0.04)


@pytest.mark.parametrize("vgs, current", [
    (np.arange(0.0, 1.0, 0.1), -np.ones(10)),
    (np.arange(0.0, 1.0, 0.1)[::-1], np.arange(1.0, 11.0)),
    (np.arange(0.0, 1.0, 0.1), np.r_[np.ones(9), np.nan]),
    (np.arange(0.0, 1.0, 0.1), np.ones(9)),
    (np.array([0.0, 0.1]), np.array([1.0, 2.0])),
])
def test_gm_id_refuses_bad_sweeps(vgs, current):
    with pytest.raises(MeasureError):
        tables.gm_id(vgs, current)


# gds/ID

def test_gds_id_channel_length_modulation():
    vds = np.array([0.88, 0.9, 0.92])
    vgs = np.linspace(0.8, 1.6, 5)
    currents = np.array([1e-4 * (vgs - 0.5) ** 2 * (1 + 0.1 * v) for v in vds])
    assert tables.gds_id(vds, currents) == pytest.approx(np.full(5, 0.1 / 1.09), rel=1e-6)


def test_gds_id_refuses_falling_or_missing_sweeps():
    currents = np.ones((3, 4))
    with pytest.raises(MeasureError):
        tables.gds_id(np.array([0.92, 0.9, 0.88]), currents)
    with pytest.raises(MeasureError):
        tables.gds_id(np.array([0.88, 0.92]), currents[:2])
    with pytest.raises(MeasureError):
        tables.gds_id(np.array([0.88, 0.9, 0.92]), np.zeros((3, 4)))


# edges

def ramp(time, start, length, low, high):
    return np.clip((time - start) / length, 0, 1) * (high - low) + low


def test_transition_rise_and_fall():
    time = np.linspace(0, 2e-9, 2001)
    rise = ramp(time, 0.5e-9, 100e-12, 0.0, 1.8)
    fall = ramp(time, 0.5e-9, 300e-12, 1.8, 0.0)
    assert tables.transition(time, rise, 0.0, 1.8, "rise") == pytest.approx(80e-12, rel=1e-3)
    assert tables.transition(time, fall, 0.0, 1.8, "fall") == pytest.approx(240e-12, rel=1e-3)
    with pytest.raises(MeasureError):
        tables.transition(time, rise, 0.0, 1.8, "fall")


def test_transition_refuses_an_edge_that_stops_short():
    time = np.linspace(0, 2e-9, 2001)
    stalled = ramp(time, 0.5e-9, 100e-12, 0.0, 1.0)
    with pytest.raises(MeasureError):
        tables.transition(time, stalled, 0.0, 1.8, "rise")


def test_propagation_pairs_the_opposite_edge():
    time = np.linspace(0, 4e-9, 4001)
    source = ramp(time, 1e-9, 50e-12, 0.0, 1.8) - ramp(time, 3e-9, 50e-12, 0.0, 1.8)
    target = 1.8 - ramp(time, 1.06e-9, 50e-12, 0.0, 1.8) + ramp(time, 3.09e-9, 50e-12, 0.0, 1.8)
    assert tables.propagation(time, source, target, 0.9, "rise") == pytest.approx(60e-12, abs=1e-12)
    assert tables.propagation(time, source, target, 0.9, "fall") == pytest.approx(90e-12, abs=1e-12)


def test_propagation_refuses_a_stuck_output():
    time = np.linspace(0, 4e-9, 4001)
    source = ramp(time, 1e-9, 50e-12, 0.0, 1.8)
    with pytest.raises(MeasureError):
        tables.propagation(time, source, np.full(time.size, 1.8), 0.9, "rise")
