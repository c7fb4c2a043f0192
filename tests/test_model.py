import math

import numpy as np
import pytest

from esparl.benches import band_for
from esparl.benches.spur import spur_dbc
from esparl.model import Filter, Loop, behavioural_vcodiv, drift_rate, expm, settling_cycles
from esparl.spice import SimulationError

VOLTS = np.linspace(0.5, 1.3, 9)


def curve(kvco=300e6, centre=1e9):
    return VOLTS, centre + kvco * (VOLTS - 0.9)


def test_expm_of_a_known_matrix():
    matrix = np.array([[0.0, 1.0], [-1.0, 0.0]])
    rotation = expm(matrix * math.pi / 2)
    assert rotation == pytest.approx(np.array([[0.0, 1.0], [-1.0, 0.0]]), abs=1e-9)
    assert expm(np.diag([-3.0, 2.0])) == pytest.approx(np.diag([math.exp(-3), math.exp(2)]))


def test_filter_impedance_limits():
    filt = Filter()
    # well above the zero and below the poles the network looks like R1 in parallel
    # with nothing else, so |Z| is near R1
    assert abs(filt.impedance(2e6)[0]) == pytest.approx(20e3, rel=0.1)
    # at low frequency all capacitors add: 1 / (2 pi f C)
    low = abs(filt.impedance(1e3)[0])
    assert low == pytest.approx(1 / (2 * math.pi * 1e3 * 33.1e-12), rel=0.02)


def test_margins_scale_with_gain():
    volts, freqs = curve()
    slow = Loop(volts, freqs, 20, 16e-6, 16e-6).margins(0.9)
    fast = Loop(volts, freqs, 20, 32e-6, 32e-6).margins(0.9)
    assert fast[0] == pytest.approx(2 * slow[0], rel=0.25)
    assert fast[2] > fast[0]
    assert 40 < slow[1] < 80 and 40 < fast[1] < 80


def test_phase_step_settles_and_fd_sign():
    volts, freqs = curve()
    loop = Loop(volts, freqs, 20, 22e-6, 22e-6)
    result = loop.simulate(0.9, 2e-9, 200)
    assert result["phase_error"][0] == pytest.approx(2e-9, abs=20e-12)
    assert abs(result["phase_error"][-1]) < 2e-12
    late = loop.simulate(0.9, 8e-9, 20)
    early = loop.simulate(0.9, -8e-9, 20)
    assert late["fd_charge"][1] < 0 < early["fd_charge"][1]


def test_settling_cycles_known_sequence():
    # 10 ps a cycle down to cycle 9, flat after: the first all-flat window starts at 9,
    # and windows reaching back into the ramp drift by 2 ps a cycle or more until 6
    errors = np.concatenate([np.linspace(100e-12, 10e-12, 10), np.full(25, 10e-12)])
    settled = settling_cycles(errors)
    assert 5 <= settled <= 9
    assert settling_cycles(-errors) == settled
    with pytest.raises(ValueError):
        settling_cycles(errors[:5])
    assert settling_cycles(np.arange(30) * 5e-12) is None


def test_drift_rate_reads_slope_through_noise():
    noise = np.array([1, -1, 1, -1, 1, -1, 1, -1, 1, -1, 1]) * 1.5e-12
    assert drift_rate(noise + np.arange(11) * 1e-12) == pytest.approx(1e-12, abs=0.3e-12)
    assert drift_rate(noise - np.arange(11) * 3e-12) == pytest.approx(-3e-12, abs=0.3e-12)


def test_spur_known_answer():
    # 1 mV at 50 MHz with 300 MHz/V: beta = 6e-3, sideband 3e-3, -50.46 dBc
    assert spur_dbc(1e-3, 300e6) == pytest.approx(20 * math.log10(3e-3), abs=1e-6)
    with pytest.raises(SimulationError):
        spur_dbc(0.0, 300e6)


def test_band_choice_prefers_window_middle_in_both_orders():
    table_a = {0: curve(centre=1.1e9), 1: curve(centre=1.0e9)}
    table_b = {1: curve(centre=1.0e9), 0: curve(centre=1.1e9)}
    for table in (table_a, table_b):
        band, vctrl = band_for(table, 1.0e9, (0.6, 1.2))
        assert band == 1
        assert vctrl == pytest.approx(0.9, abs=1e-6)
    with pytest.raises(SimulationError):
        band_for(table_a, 2.0e9, (0.6, 1.2))


def test_margin_unwraps_past_minus_180():
    # Tiny C2 and C3 leave Z = R1 + 1/(s C1), so the open-loop phase is -90 - atan(1/(w R1 C1))
    # less the half-period delay; at 40 MHz that is past -180 and a wrapped angle reads ~300.
    filt = Filter(r1=20e3, c1=32e-12, c2=1e-18, r3=18e3, c3=1e-18)
    volts, freqs = curve()
    loop = Loop(volts, freqs, 20, 840e-6, 840e-6, filt=filt)
    crossover, margin, _ = loop.margins(0.9)
    assert 30e6 < crossover < 50e6
    omega = 2 * math.pi * crossover
    expected = 90 - math.degrees(math.atan(1 / (omega * 20e3 * 32e-12))) - 180 * crossover * 20e-9
    assert margin < -30
    assert margin == pytest.approx(expected, abs=0.5)


def test_frequency_loop_margin_falls_with_fd_current():
    volts, freqs = curve()
    plain = Loop(volts, freqs, 20, 16e-6, 16e-6, fd_ratio=0.0).margins(0.9)
    off = Loop(volts, freqs, 20, 16e-6, 16e-6, fd_ratio=0.0).margins(0.9, frequency_detector=True)
    double = Loop(volts, freqs, 20, 16e-6, 16e-6, fd_ratio=2.0).margins(0.9, frequency_detector=True)
    triple = Loop(volts, freqs, 20, 16e-6, 16e-6, fd_ratio=3.0).margins(0.9, frequency_detector=True)
    assert off == pytest.approx(plain)
    # the FD adds integral gain alone, so the crossover rises and the margin falls
    assert double[0] > plain[0]
    assert triple[1] < double[1] < plain[1] - 15


def test_behavioural_oscillator_keeps_the_earlier_run_clock():
    volts = np.linspace(0.5, 1.3, 5)
    plain = behavioural_vcodiv("osc", volts, 1e9 + 0 * volts, 20)
    carried = behavioural_vcodiv("osc", volts, 1e9 + 0 * volts, 20, time_offset=2.08593e-6)
    assert "(50000000*time+v(ph))" in plain
    assert "(50000000*(time+2.08593e-06)+v(ph))" in carried
    assert "(time+" not in plain


# Kvco chord of the tuning curve

def knee_loop():
    """400 MHz/V up to 0.75 V and 600 MHz/V above, 1.0 GHz at 0.75 V."""
    volts = np.array([0.5, 0.75, 1.0, 1.25])
    return Loop(volts, 1.0e9 + np.where(volts < 0.75, 400e6, 600e6) * (volts - 0.75), 20)


def test_chord_of_one_segment_is_its_slope():
    assert knee_loop().chord(0.77, 0.80) == pytest.approx(600e6)
    assert knee_loop().chord(0.52, 0.55) == pytest.approx(400e6)


def test_chord_across_a_knot_weighs_both_segments():
    # 50 mV at 400 MHz/V and 50 mV at 600 MHz/V
    assert knee_loop().chord(0.70, 0.80) == pytest.approx(500e6)
    # the central difference of kvco() reads the same pair of points only when centred
    assert knee_loop().kvco(0.75, span=0.05) == pytest.approx(500e6)


@pytest.mark.parametrize("low, high", [(0.80, 0.70), (0.8, 0.8), (1.2, 1.4), (0.4, 0.6),
                                        (float("nan"), 0.8), ("0.7 V", 0.8), (None, 0.8)])
def test_chord_refuses_garbled_ends(low, high):
    with pytest.raises(ValueError):
        knee_loop().chord(low, high)
