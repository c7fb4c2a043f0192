import math

import pytest

from esparl.benches import band_for, kvco_at
from esparl.benches.spur import spur_dbc
from esparl.spice import SimulationError

TABLE = {
    0: ([0.6, 0.8, 1.0, 1.2], [0.90e9, 1.00e9, 1.10e9, 1.20e9]),
    1: ([0.6, 0.8, 1.0, 1.2], [0.70e9, 0.85e9, 1.00e9, 1.15e9]),
    2: ([0.6, 0.8, 1.0, 1.2], [0.50e9, 0.55e9, 0.60e9, 0.65e9]),
}


def test_spur_of_a_known_ripple():
    # 1 mV at 50 MHz on 500 MHz/V: beta = 0.01, sidebands at beta / 2
    assert spur_dbc(1e-3, 500e6) == pytest.approx(20 * math.log10(0.005), abs=1e-9)
    assert spur_dbc(2e-3, 500e6) - spur_dbc(1e-3, 500e6) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("ripple, kvco", [(0.0, 500e6), (1e-3, 0.0), (-1e-3, 500e6)])
def test_spur_refuses_missing_ripple_or_gain(ripple, kvco):
    with pytest.raises(SimulationError):
        spur_dbc(ripple, kvco)


def test_band_nearest_the_window_middle():
    # 1.0 GHz sits at 0.8 V in band 0 and 1.0 V in band 1; the window middle is 0.95 V
    assert band_for(TABLE, 1.0e9, (0.7, 1.2)) == (1, pytest.approx(1.0))
    assert band_for(TABLE, 1.0e9, (0.6, 1.0)) == (0, pytest.approx(0.8))


def test_no_band_reaches_the_target():
    with pytest.raises(SimulationError):
        band_for(TABLE, 1.5e9, (0.6, 1.2))


def test_kvco_is_the_local_slope():
    assert kvco_at(TABLE, 1, 1.0) == pytest.approx(0.75e9, rel=1e-6)
    assert kvco_at(TABLE, 2, 0.6) == pytest.approx(0.25e9, rel=1e-6)
