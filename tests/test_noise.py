import math
import re
from pathlib import Path

import numpy as np
import pytest

from esparl import noise
from esparl.benches import noise as bench
from esparl.model import Filter, Loop
from esparl.spice import SimulationError, Waves

CASES = Path(__file__).parent / "cases"
GRID = np.logspace(3, 8, 501)


# integrated jitter

def test_flat_phase_noise_gives_the_known_jitter():
    # -100 dBc/Hz from 10 kHz to 25 MHz at 1 GHz: sqrt(2 * 1e-10 * 24.99e6) / (2 pi 1e9) = 11.25 ps
    ssb = np.full(GRID.shape, 1e-10)
    expected = math.sqrt(2 * 1e-10 * (25e6 - 10e3)) / (2 * math.pi * 1e9)
    assert noise.rms_jitter(GRID, ssb, 10e3, 25e6, 1e9) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(11.25e-12, rel=1e-3)


def test_falling_phase_noise_integrates_exactly():
    # L = a / f^2 integrates to a (1/f1 - 1/f2); a power law is exact in log-log trapezoids
    a = 1e2
    ssb = a / GRID ** 2
    expected = math.sqrt(2 * a * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * 1e9)
    assert noise.rms_jitter(GRID, ssb, 10e3, 25e6, 1e9) == pytest.approx(expected, rel=1e-6)


def test_jitter_halves_when_the_carrier_doubles():
    ssb = np.full(GRID.shape, 1e-10)
    one = noise.rms_jitter(GRID, ssb, 10e3, 25e6, 1e9)
    assert noise.rms_jitter(GRID, ssb, 10e3, 25e6, 2e9) == pytest.approx(one / 2, rel=1e-9)


@pytest.mark.parametrize("frequency, ssb, low, high", [
    (GRID, np.full(GRID.shape, np.nan), 10e3, 25e6),
    (GRID[::-1], np.full(GRID.shape, 1e-10), 10e3, 25e6),
    (GRID, np.full(GRID.shape, -1e-10), 10e3, 25e6),
    (GRID, np.full(GRID.shape, 1e-10), 10e3, 250e6),
    (GRID, np.full(GRID.size - 1, 1e-10), 10e3, 25e6),
    (np.array([]), np.array([]), 10e3, 25e6),
])
def test_garbled_phase_noise_fails(frequency, ssb, low, high):
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(frequency, ssb, low, high, 1e9)


# impulse sensitivity

def synthetic_kicks(delays, period=1e-9, spacing=5.25, first=20e-9, cycles=60):
    """Rising and falling edges of an unkicked and a kicked ring, each kick delaying every
    later edge by its own amount."""
    rises = np.arange(cycles) * period + 0.1e-9
    both = np.sort(np.concatenate([rises, rises + period / 2]))
    kicks = first + np.arange(len(delays)) * spacing * period
    shift = np.zeros_like(both)
    for kick, delay in zip(kicks, delays):
        shift[both > kick + 0.3 * period] += delay
    return rises, both, both + shift, kicks


def test_kick_steps_and_phases_are_read_against_the_unkicked_edges():
    delays = [2e-12, -1e-12, 0.5e-12, 3e-12]
    rises, both, kicked, kicks = synthetic_kicks(delays)
    phases, steps = noise.kick_response(both, kicked, kicks, 1e-9, 2e-9, 0.25e-9, rises)
    # a delay is a phase lag: -2 pi delay / period
    assert steps == pytest.approx([-2 * math.pi * d / 1e-9 for d in delays], rel=1e-9)
    # kicks at 20, 25.25, 30.5 and 35.75 ns against rises at 0.1 ns past each whole ns,
    # each moved back by the delay already taken
    expected = [0.9, 0.15 - 2e-3, 0.4 - 1e-3, 0.65 - 1.5e-3]
    assert phases == pytest.approx(expected, abs=1e-9)


def test_kick_response_refuses_a_lost_cycle_and_a_crowded_schedule():
    rises, both, kicked, kicks = synthetic_kicks([1e-12, 1e-12])
    with pytest.raises(noise.NoiseError):
        noise.kick_response(both, kicked[:-6], kicks, 1e-9, 2e-9, 0.25e-9, rises)
    with pytest.raises(noise.NoiseError):
        noise.kick_response(both, kicked, kicks, 1e-9, 5e-9, 0.5e-9, rises)
    with pytest.raises(noise.NoiseError):
        noise.kick_response(both, kicked + 0.4e-9, kicks, 1e-9, 2e-9, 0.25e-9, rises)


def test_isf_moments_of_uneven_samples():
    phases = np.sort(np.random.default_rng(3).uniform(0, 1, 400))
    rms, mean = noise.isf_moments(phases, 0.5 + np.sin(2 * math.pi * phases))
    assert rms == pytest.approx(math.sqrt(0.25 + 0.5), rel=2e-3)
    assert mean == pytest.approx(0.5, abs=2e-3)
    with pytest.raises(noise.NoiseError):
        noise.isf_moments([0.1, 0.1, 0.5], [1, 2, 3])
    with pytest.raises(noise.NoiseError):
        noise.isf_moments([0.1, 0.5], [1, 2])


def test_ring_noise_takes_the_rms_for_white_and_the_mean_for_flicker():
    phases = np.arange(96) / 96
    frequency = np.array([1e4, 1e6])
    h = 1e13 * np.sin(2 * math.pi * phases)
    white = np.full(phases.shape, 1e-22)
    flat_flicker = {"m1": (phases, np.tile(1e-18 * 1e4 / frequency, (phases.size, 1)))}
    ssb = noise.ring_phase_noise(frequency, (phases, h), (phases, white), flat_flicker, stages=3)
    # white: 3 * (1e13^2 / 2) * 1e-22 / (2 (2 pi f)^2); flicker through a zero-mean ISF is gone
    expected = 3 * 0.5e26 * 1e-22 / (2 * (2 * math.pi * frequency) ** 2)
    assert ssb == pytest.approx(expected, rel=2e-3)

    constant = (phases, np.full(phases.shape, 1e13))
    ssb = noise.ring_phase_noise(frequency, constant, (phases, np.zeros(phases.shape)), flat_flicker, stages=1)
    expected = 1e26 * 1e-18 * 1e4 / frequency / (2 * (2 * math.pi * frequency) ** 2)
    assert ssb == pytest.approx(expected, rel=1e-9)


def test_ring_noise_refuses_a_misshapen_flicker_table():
    phases = np.arange(8) / 8
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_noise([1e4, 1e5], (phases, np.ones(8)), (phases, np.ones(8)),
                               {"m1": (phases, np.ones((8, 3)))})
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_noise([1e4, 1e5], (phases, np.ones(8)), (phases, -np.ones(8)), {})


def test_gate_sensitivities_solve_both_gates():
    # NB run: NB +1 mV, PB -0.1 mV; PB run: NB +1.4 mV, PB -2.5 mV; rate = 4.5e9 NB - 1.3e9 PB
    steps = np.array([[1e-3, -0.1e-3], [1.4e-3, -2.5e-3]])
    hertz = steps @ np.array([4.5e9, -1.3e9])
    assert noise.gate_sensitivities(steps, hertz) == pytest.approx([4.5e9, -1.3e9], rel=1e-9)
    assert noise.gate_sensitivities(steps[::-1], hertz[::-1]) == pytest.approx([4.5e9, -1.3e9], rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.gate_sensitivities([[1e-3, 1e-3], [2e-3, 2e-3]], [1e6, 2e6])
    with pytest.raises(noise.NoiseError):
        noise.gate_sensitivities([[1e-3, 0.0]], [1e6])


def test_gated_noise_keeps_duty_for_white_and_its_square_for_flicker():
    total = np.array([5e-24, 2e-24])
    flicker = np.array([4e-24, 1e-24])
    assert noise.gated_density(total, flicker, 0.25) == pytest.approx(
        [0.25 * 1e-24 + 0.0625 * 4e-24, 0.25 * 1e-24 + 0.0625 * 1e-24])
    assert noise.gated_density(total, flicker, 1.0) == pytest.approx(total)
    for duty in (0.0, 1.5):
        with pytest.raises(noise.NoiseError):
            noise.gated_density(total, flicker, duty)
    with pytest.raises(noise.NoiseError):
        noise.gated_density(total, flicker[:1], 0.25)


# loop shaping

def test_frequency_noise_and_edge_jitter_known_answers():
    # 1 kHz/rtHz of frequency noise at 1 MHz: S_phi = 1e6 / 1e12, L = half of it
    assert noise.frequency_noise_ssb([1e6], [1e6])[0] == pytest.approx(0.5e-6)
    # 1 ps a reference cycle, passed whole: the band holds 2 (f2 - f1) / f_ref of its variance
    sigma, rate = 1e-12, 50e6
    ssb = noise.edge_jitter_ssb(GRID, sigma, rate, 1e9, np.ones(GRID.shape))
    expected = sigma * math.sqrt(2 * (25e6 - 10e3) / rate)
    assert noise.rms_jitter(GRID, ssb, 10e3, 25e6, 1e9) == pytest.approx(expected, rel=1e-6)


def test_resistor_noise_reaches_vctrl_by_the_capacitor_divider():
    filt = Filter()
    total = filt.c1 + filt.c2 + filt.c3
    to_r1, to_r3 = noise.resistor_transfers(filt, [1.0])
    assert abs(to_r1[0]) == pytest.approx(filt.c1 / total, rel=1e-6)
    assert abs(to_r3[0]) == pytest.approx((filt.c1 + filt.c2) / total, rel=1e-6)
    high_r1, _ = noise.resistor_transfers(filt, [1e9])
    assert abs(high_r1[0]) < 1e-2
    # 1 kOhm at 300 K
    assert noise.thermal_density(1e3, 300.0) == pytest.approx(1.6568e-17, rel=1e-4)
    with pytest.raises(noise.NoiseError):
        noise.thermal_density(0.0, 300.0)


def test_loop_shapes_pass_the_reference_and_cut_the_oscillator_in_band():
    loop = Loop(np.array([0.6, 1.2]), np.array([0.7e9, 1.3e9]), 20, 10e-6, 10e-6)
    shapes = noise.loop_shapes(loop, np.array([1e3, 1e9]), 0.9)
    assert abs(shapes["reference"][0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(shapes["oscillator"][0]) < 1e-3
    assert abs(shapes["oscillator"][1]) == pytest.approx(1.0, abs=1e-2)
    # converter current to output phase in band is N / Kpd with Kpd = Icp / (2 pi)
    assert abs(shapes["converter"][0]) == pytest.approx(20 * 2 * math.pi / 10e-6, rel=1e-2)
    with pytest.raises(noise.NoiseError):
        noise.loop_shapes(loop, np.array([1e3]), 1.5)


# bench helpers

def test_trimmed_code_rounds_halves_up_and_clamps():
    assert bench.trimmed_code(31, 242) == 7
    # 242 / 44 = 5.5 rounds up
    assert bench.trimmed_code(44, 242) == 5
    assert bench.trimmed_code(44.01, 242) == 4
    assert bench.trimmed_code(1, 242) == 31
    assert bench.trimmed_code(1000, 242) == 0
    with pytest.raises(SimulationError):
        bench.trimmed_code(0, 242)


def test_trim_constant_is_the_rtl_parameter():
    assert bench.trim_constant() == 242


def test_probed_oscillator_has_the_ring_ports():
    text = bench.probed_vco(CASES / "noise_vco_small.spice")
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", "vco_probe", "VCTRL", "EN", "BAND0", "BAND1", "BAND2",
                                "BAND3", "OUT", "VDDA", "VSS", "R1", "R2", "R3", "PB", "NB"]
    assert lines[-1] == ".ends vco_probe"
    assert bench.starving_device(CASES / "noise_vco_small.spice")[:3] == ["X9", "vn1", "nb"]


def test_probed_oscillator_refuses_a_netlist_without_the_ring(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(re.sub(r"\bnb\b", "nbias", (CASES / "noise_vco_small.spice").read_text()))
    with pytest.raises(SimulationError):
        bench.probed_vco(broken)
    with pytest.raises(SimulationError):
        bench.starving_device(broken)
    with pytest.raises(SimulationError):
        bench.subcircuit(CASES / "noise_vco_small.spice", "pd")


def noise_plot(device_flicker):
    frequency = np.logspace(3, 10, 8)
    waves = Waves({"frequency": frequency,
                   "onoise_spectrum": np.full(8, 3e-11), "inoise_spectrum": np.full(8, 3e-11 / 4e-4)})
    for name, value in device_flicker.items():
        waves[f"onoise.m.{name}.msky130_fd_pr__nfet_01v8"] = np.full(8, value)
        waves[f"onoise.m.{name}.msky130_fd_pr__nfet_01v8.1overf"] = np.full(8, value)
    return waves


def test_device_densities_square_the_densities_and_fail_without_devices():
    _, total, flicker = bench.device_densities(noise_plot({"xdut.x1": 2e-11}))
    assert total == pytest.approx(np.full(8, 9e-22))
    assert flicker["m.xdut.x1.msky130_fd_pr__nfet_01v8"] == pytest.approx(np.full(8, 4e-22))
    with pytest.raises(SimulationError):
        bench.device_densities(noise_plot({}))


def test_starving_noise_leaves_out_the_replica():
    waves = noise_plot({"xreplica": 1e-11, "xdut.x25": 2e-11})
    referred, gain = bench.starving_noise(waves, np.array([1e4, 1e6]))
    assert gain == pytest.approx(4e-4)
    assert referred == pytest.approx((9e-22 - 1e-22) / 16e-8, rel=1e-6)
    with pytest.raises(SimulationError):
        bench.starving_noise(noise_plot({"xdut.x25": 2e-11}), np.array([1e4]))


def test_top_shares_rank_devices_largest_first():
    shares = bench.top_shares(noise_plot({"xdut.x1": 1e-11, "xdut.x2": 2e-11}), 1e4)
    assert [name for name, _ in shares] == ["xdut.x2", "xdut.x1"]
    assert shares[0][1] == pytest.approx(100 * 4 / 9)
    shares = bench.top_shares(noise_plot({"xdut.x2": 1e-11, "xdut.x1": 2e-11}), 1e4)
    assert [name for name, _ in shares] == ["xdut.x1", "xdut.x2"]


def test_delay_table_edges_read_the_corner_row(tmp_path):
    rise, fall = bench.delay_table_edges("tt")
    assert rise == pytest.approx(84.99e-12) and fall == pytest.approx(56.6e-12)
    with pytest.raises(SimulationError):
        bench.delay_table_edges("xx")
