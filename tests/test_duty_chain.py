import math

import pytest

from esparl.blocks import duty_chain
from esparl.measure import MeasureError


def table(top=1.6e9, step=0.93):
    return lambda band: top * step ** band


# band search

def test_search_finds_the_band_nearest_the_target():
    band, seen = duty_chain.search_band(table())
    # 1.6 GHz x 0.93^6 = 1.035 GHz, 0.93^7 gives 0.963
    assert band == 6
    assert len(seen) <= 6


@pytest.mark.parametrize("top, expected", [(1.6e9 * 0.98, 6), (1.6e9 * 1.03, 7)])
def test_search_picks_the_nearer_neighbour_either_way(top, expected):
    band, _ = duty_chain.search_band(table(top))
    assert band == expected


def test_search_stops_at_the_ends():
    assert duty_chain.search_band(table(top=3e9, step=0.99))[0] == 15
    assert duty_chain.search_band(table(top=0.8e9))[0] == 0


def test_search_refuses_a_band_out_of_order():
    def probe(band):
        return 0.9e9 if band == 6 else 1.6e9 * 0.93 ** band
    with pytest.raises(MeasureError):
        duty_chain.search_band(probe)


def test_search_refuses_a_missing_frequency():
    with pytest.raises(MeasureError):
        duty_chain.search_band(lambda band: math.nan)


# control level

def test_solve_vctrl_meets_the_target():
    points = [(0.5, 0.9e9), (0.56, 1.1e9)]
    assert duty_chain.solve_vctrl(points) == pytest.approx(0.53)
    assert duty_chain.solve_vctrl(points[::-1]) == pytest.approx(0.53)


def test_solve_vctrl_uses_the_two_nearest_points():
    points = [(0.4, 0.5e9), (0.5, 0.98e9), (0.56, 1.04e9)]
    assert duty_chain.solve_vctrl(points) == pytest.approx(0.5 + 0.06 / 3)


def test_solve_vctrl_holds_its_limits():
    assert duty_chain.solve_vctrl([(0.5, 0.5e9), (0.56, 0.52e9)]) == duty_chain.VCTRL_LIMITS[1]


def test_solve_vctrl_refuses_a_falling_curve_or_one_point():
    with pytest.raises(MeasureError):
        duty_chain.solve_vctrl([(0.5, 1.1e9), (0.56, 0.9e9)])
    with pytest.raises(MeasureError):
        duty_chain.solve_vctrl([(0.5, 1.1e9)])


# deck and entry

def test_circuit_sets_band_and_ratio_pins():
    text = duty_chain.circuit(5, 0.9)
    assert "rband0 band0 vddd 1k" in text and "rband1 band1 0 1k" in text
    assert "rband2 band2 vddd 1k" in text and "rband3 band3 0 1k" in text
    assert "rnsel1 nsel1 vddd 1k" in text and "rnsel0 nsel0 0 1k" in text
    assert "xout vco clkout vddd_out 0 out_buffer" in text
    assert "cl_clkout clkout 0 100f" in text


def test_main_without_a_set_up_fails(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert duty_chain.main([]) == 1


def test_main_refuses_a_lone_resistor_corner():
    with pytest.raises(SystemExit):
        duty_chain.main(["tt", "--res", "low"])
