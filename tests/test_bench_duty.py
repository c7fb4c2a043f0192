import math

import numpy as np
import pytest

from esparl.benches import duty
from esparl.blocks import duty_chain
from esparl.measure import MeasureError
from esparl.spice import Waves

NETLIST = """\
* chain
.subckt vco VCTRL OUT VDDA VSS
X1 vn nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.3 m=8 mult=8
X2 OUT r1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.03 l=0.15
X3 r1 b1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2 m=4
.ends
.subckt out_buffer IN CLKOUT VDDD VSS
xn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ m=2 mult=2
.ends
.subckt div2 CLK OUT OUTB VDDD VSS
xp1 OUT CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
.subckt div345 CLK CLKB NSEL0 NSEL1 DIVCLK VDDD VSS
xn2 DIVCLK CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1
.ends
"""


# netlist scaling

def test_a_scaled_netlist_passes():
    assert duty.unscaled_devices(NETLIST) == []


@pytest.mark.parametrize("old, new", [("m=8 mult=8", "m=8"), ("m=8 mult=8", "m=8 mult=4"),
                                      ("+ m=2 mult=2", "+ m=2")])
def test_m_without_an_equal_mult_is_found(old, new):
    wrong = duty.unscaled_devices(NETLIST.replace(old, new))
    assert len(wrong) == 1


def test_capacitors_and_other_cells_are_left_alone():
    text = NETLIST + ".subckt pd A B\nxm a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=4\n.ends\n"
    assert duty.unscaled_devices(text) == []


def test_a_missing_cell_or_garbled_mult_fails():
    with pytest.raises(MeasureError):
        duty.unscaled_devices(NETLIST.replace(".subckt div2", ".subckt div_two"))
    with pytest.raises(MeasureError):
        duty.unscaled_devices(NETLIST.replace("m=8 mult=8", "m=8 mult=eight"))


def test_includes_are_followed(tmp_path):
    (tmp_path / "blocks.spice").write_text(NETLIST)
    top = tmp_path / "cells.spice"
    top.write_text("* cells\n.include blocks.spice\n")
    assert "div345" in duty.device_lines(duty.expanded(top))
    (tmp_path / "blocks.spice").unlink()
    with pytest.raises(MeasureError):
        duty.expanded(top)


# control slope and retuning

def test_slope_known_answer_in_both_orders():
    points = [(0.5, 0.98e9), (0.56, 1.049e9)]
    assert duty.kvco_slope(points) == pytest.approx(0.069e9 / 0.06)
    assert duty.kvco_slope(points[::-1]) == pytest.approx(0.069e9 / 0.06)


def test_slope_refuses_a_falling_curve_or_one_point():
    with pytest.raises(MeasureError):
        duty.kvco_slope([(0.5, 1.05e9), (0.56, 0.98e9)])
    with pytest.raises(MeasureError):
        duty.kvco_slope([(0.5, 1.05e9)])


def curve(scale=1.0):
    """Bands 7% apart, each 1.15 GHz per unit of VDDA, band 3 at 0.98 GHz at mid level."""
    def frequency(band, fraction):
        return scale * 0.98e9 * 0.93 ** (band - 3) * (1 + 1.17 * (fraction - 0.5))
    calls = []

    def probe(band, fraction):
        calls.append((band, fraction))
        return frequency(band, fraction), {"band": band}
    return probe, calls


def test_hold_target_keeps_a_point_already_on_target():
    probe, calls = curve()
    band, fraction, freq, result, runs = duty.hold_target(probe, 3, 0.5, 1.15e9)
    assert (band, fraction, runs) == (3, 0.5, 1) and len(calls) == 1
    assert result == {"band": 3}


@pytest.mark.parametrize("scale, direction", [(0.9, 1), (1.1, -1)])
def test_hold_target_retunes_slow_and_fast_seeds(scale, direction):
    probe, calls = curve(scale)
    band, fraction, freq, _, runs = duty.hold_target(probe, 3, 0.5, 1.15e9)
    assert band == 3
    assert abs(freq / 1e9 - 1) <= duty_chain.TOLERANCE
    # a slow seed needs a higher control level, a fast one a lower
    assert direction * (fraction - 0.5) > 0.05
    assert runs == len(calls) <= 3


@pytest.mark.parametrize("scale, band", [(0.8, 2), (1.3, 4)])
def test_hold_target_moves_band_at_a_limit(scale, band):
    probe, calls = curve(scale)
    found, fraction, freq, _, _ = duty.hold_target(probe, 3, 0.5, 1.15e9, attempts=8)
    assert found == band
    assert abs(freq / 1e9 - 1) <= duty_chain.TOLERANCE
    assert any(level in duty_chain.VCTRL_LIMITS for _, level in calls)


def test_hold_target_fails_without_a_frequency_or_a_band():
    with pytest.raises(MeasureError):
        duty.hold_target(lambda band, level: (math.nan, {}), 3, 0.5, 1.15e9)
    probe, _ = curve(0.3)
    with pytest.raises(MeasureError):
        duty.hold_target(probe, 0, 0.5, 1.15e9, attempts=8)


# mismatch moved the duty

def test_require_moved_known_answer_in_both_orders():
    assert duty.require_moved(50.0, [49.6, 50.3, 50.1]) == pytest.approx((0.4, 0.7))
    assert duty.require_moved(50.0, [50.1, 50.3, 49.6]) == pytest.approx((0.4, 0.7))


@pytest.mark.parametrize("nominal, duties", [(50.0, [50.0, 50.0, 50.0]), (50.0, [50.4, 50.4, 50.4]),
                                             (50.0, [50.2, math.nan, 49.8]), (math.nan, [50.2, 49.8]),
                                             (50.0, [50.2]), (50.0, [[50.2, 49.8]])])
def test_require_moved_refuses_unmoved_or_garbled(nominal, duties):
    with pytest.raises(MeasureError):
        duty.require_moved(nominal, duties)


# one chain run

class FakeBench:
    vdd = 1.8

    def __init__(self, high=0.4, period=1e-9):
        self.high, self.period, self.calls = high, period, []

    def run(self, name, circuit, analysis, save, options="", preamble=""):
        self.calls.append((name, circuit, analysis, preamble))
        self.options = options
        time = np.arange(0, 20e-9, 1e-12)
        phase = (time % self.period) / self.period
        clkout = np.where(phase < self.high, self.vdd, 0.0)
        out = np.where(phase < 0.5, self.vdd, 0.0)
        return Waves({"time": time, "v(vco)": out, "v(clkout)": clkout,
                      "i(vvddd_out)": np.zeros_like(time)})


def test_chain_run_reads_clkout_duty_and_frequency():
    bench = FakeBench(high=0.4, period=1.25e-9)
    freq, result = duty.chain_run(bench, "seed3", 3, 0.5, 3)
    assert freq == pytest.approx(0.8e9, rel=1e-3)
    assert result["clkout"] == pytest.approx(40.0, abs=0.05)
    assert result["out"] == pytest.approx(50.0, abs=0.05)
    _, circuit, analysis, preamble = bench.calls[0]
    assert preamble == ".option seed=3"
    assert circuit.rstrip().endswith(".param MC_MM_SWITCH=1")
    assert len(analysis.split()) == 5


def test_chain_run_without_a_seed_leaves_mismatch_off():
    bench = FakeBench(high=0.6)
    _, result = duty.chain_run(bench, "nominal", 3, 0.5, None)
    assert result["clkout"] == pytest.approx(60.0, abs=0.05)
    _, circuit, _, preamble = bench.calls[0]
    assert preamble == "" and "MC_MM_SWITCH" not in circuit


def test_chain_run_fails_on_a_flat_output():
    bench = FakeBench(high=0.0)
    with pytest.raises(MeasureError):
        duty.chain_run(bench, "seed1", 3, 0.5, 1)


def test_run_refuses_too_few_seeds():
    with pytest.raises(ValueError):
        duty.run(None, count=2)


def test_every_chain_run_carries_the_raised_gmin():
    bench = FakeBench(high=0.5)
    duty.chain_run(bench, "probe", 3, 0.5, None)
    assert bench.options == "gmin=1e-11"
