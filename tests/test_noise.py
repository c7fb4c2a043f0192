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
    assert bench.trim_constant() == 243


def test_probed_oscillator_has_the_ring_ports():
    text = bench.probed_vco(CASES / "noise_vco_small.spice")
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", "vco_probe", "VCTRL", "EN", "BAND0", "BAND1", "BAND2",
                                "BAND3", "OUT", "VDDA", "VSS", "R1", "R2", "R3", "PB", "NB"]
    assert lines[-1] == ".ends vco_probe"


def test_probed_oscillator_refuses_a_netlist_without_the_ring(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(re.sub(r"\bnb\b", "nbias", (CASES / "noise_vco_small.spice").read_text()))
    with pytest.raises(SimulationError):
        bench.probed_vco(broken)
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


def test_delay_table_edges_read_the_corner_row(tmp_path):
    rise, fall = bench.delay_table_edges("tt")
    assert rise == pytest.approx(84.99e-12) and fall == pytest.approx(56.6e-12)
    with pytest.raises(SimulationError):
        bench.delay_table_edges("xx")


# mirror split by device

BAND = (10e3, 25e6)
OFFSETS = np.logspace(4, np.log10(25e6), 161)


def flat_jitter(white):
    # frequency noise S (Hz^2/Hz) flat: L = S / (2 f^2), jitter^2 = S (1/f1 - 1/f2) / (2 pi f0)^2
    return math.sqrt(white * (1 / BAND[0] - 1 / BAND[1])) / (2 * math.pi * 1e9)


def flicker_jitter(a):
    # S = a / f: L = a / (2 f^3), jitter^2 = a (1/f1^2 - 1/f2^2) / 2 / (2 pi f0)^2
    return math.sqrt(a * (1 / BAND[0] ** 2 - 1 / BAND[1] ** 2) / 2) / (2 * math.pi * 1e9)


def test_jitter_split_gives_each_part_and_sums_to_the_total():
    zero = np.zeros(OFFSETS.shape)
    parts = {"xnb": (np.full(OFFSETS.shape, 4e6), 1e11 / OFFSETS),
             "xpb": (np.full(OFFSETS.shape, 1e6), zero)}
    total = 5e6 + 1e11 / OFFSETS
    split, whole = noise.jitter_split(OFFSETS, parts, total, np.ones(OFFSETS.shape), *BAND, 1e9)
    assert split["xnb"]["white"] == pytest.approx(flat_jitter(4e6), rel=1e-6)
    # log trapezoids of 1/f^2 on this grid read 0.04% high
    assert split["xnb"]["flicker"] == pytest.approx(flicker_jitter(1e11), rel=1e-3)
    assert split["xpb"]["white"] == pytest.approx(flat_jitter(1e6), rel=1e-6)
    assert split["xpb"]["flicker"] < 1e-20
    assert whole ** 2 == pytest.approx(flat_jitter(5e6) ** 2 + flicker_jitter(1e11) ** 2, rel=2e-3)
    assert sum(entry["share"] for entry in split.values()) == pytest.approx(1.0, rel=1e-9)
    assert split["xnb"]["white_share"] == pytest.approx(4 * split["xpb"]["white_share"], rel=1e-9)
    # the shaping weighs every part alike: a flat 1/4 in power halves each jitter
    quarter, _ = noise.jitter_split(OFFSETS, parts, total, np.full(OFFSETS.shape, 0.25), *BAND, 1e9)
    assert quarter["xpb"]["total"] == pytest.approx(split["xpb"]["total"] / 2, rel=1e-9)
    assert quarter["xpb"]["share"] == pytest.approx(split["xpb"]["share"], rel=1e-9)


def test_jitter_split_refuses_garbled_parts():
    flat = np.full(OFFSETS.shape, 1e6)
    for parts, total in (({"x": (flat[:-1], flat[:-1])}, 2 * flat),
                         ({"x": (-flat, flat)}, flat),
                         ({"x": (flat * np.nan, flat)}, 2 * flat),
                         ({"x": (0 * flat, 0 * flat)}, 0 * flat)):
        with pytest.raises(noise.NoiseError):
            noise.jitter_split(OFFSETS, parts, total, np.ones(OFFSETS.shape), *BAND, 1e9)


def mirror_plot(mos, resistors, extra=0.0):
    """A noise plot of MOS (name: (whole, flicker)) and resistor (name: (body, head)) shares in
    ngspice's names, flat over frequency, the total their sum plus `extra`."""
    frequency = np.logspace(3, 8, 51)
    waves = {"frequency": frequency}
    total = extra
    for name, (whole, flicker) in mos.items():
        device = f"onoise.m.xdut.{name}.msky130_fd_pr__nfet_01v8_lvt"
        waves[device] = np.full(51, math.sqrt(whole))
        waves[device + ".1overf"] = np.full(51, math.sqrt(flicker))
        waves[device + ".id"] = np.full(51, math.sqrt(whole - flicker))
        total += whole
    for name, (body, head) in resistors.items():
        stem = f"onoise_r.xdut.{name}.x0"
        waves[stem + ".rbody"] = np.full(51, math.sqrt(body))
        waves[stem + ".rbody_thermal"] = np.full(51, math.sqrt(body))
        waves[stem + ".rbody_1overf"] = np.zeros(51)
        waves[stem + ".rhead"] = np.full(51, math.sqrt(head))
        total += body + head
    waves["onoise_spectrum"] = np.full(51, math.sqrt(total))
    waves["inoise_spectrum"] = np.full(51, 1.0)
    return Waves(waves)


def test_device_parts_read_each_mos_and_resistor():
    parts, rest = bench.device_parts(mirror_plot({"x25": (4e6, 3e6), "x103": (2e6, 0.5e6)},
                                                 {"x58": (1e6, 0.25e6)}))
    assert sorted(parts) == ["xdut.x103", "xdut.x25", "xdut.x58.x0"]
    assert parts["xdut.x25"][0] == pytest.approx(np.full(51, 4e6))
    assert parts["xdut.x25"][1] == pytest.approx(np.full(51, 3e6))
    assert parts["xdut.x58.x0"][0] == pytest.approx(np.full(51, 1.25e6))
    assert parts["xdut.x58.x0"][1] == pytest.approx(np.zeros(51))
    assert np.max(np.abs(rest)) < 1e-6
    with pytest.raises(SimulationError):
        bench.device_parts(mirror_plot({}, {}, extra=1e6))


def test_mirror_split_counts_repeated_instances_as_one_device():
    waves = mirror_plot({"x25": (4e6, 3e6), "x26": (4e6, 3e6), "x103": (2e6, 0.5e6)}, {"x58": (2e6, 0.0)})
    # a schematic's kit resistor holds its body one level higher than the extracted one's
    waves["onoise_r.xdut.xrd_1.rbody"] = np.full(51, math.sqrt(1e6))
    waves["onoise_spectrum"] = np.sqrt(np.asarray(waves["onoise_spectrum"]) ** 2 + 1e6)
    names = {"xdut.x25": "xnb", "xdut.x26": "xnb", "xdut.x103": "xpb", "xdut.x58": "xrd", "xdut.xrd_1": "xrd"}
    shape = np.ones(OFFSETS.shape)
    split, whole, unassigned = bench.mirror_split(waves, names, OFFSETS, shape)
    assert sorted(split) == ["xnb", "xpb", "xrd"]
    assert split["xnb"]["share"] == pytest.approx(8 / 13, rel=1e-6)
    assert split["xnb"]["white_share"] == pytest.approx(2 / 13, rel=1e-6)
    assert split["xpb"]["flicker_share"] == pytest.approx(0.5 / 13, rel=1e-6)
    assert split["xrd"]["white"] == pytest.approx(flat_jitter(3e6), rel=1e-6)
    assert sum(entry["share"] for entry in split.values()) == pytest.approx(1.0, rel=1e-6)
    assert whole == pytest.approx(flat_jitter(13e6), rel=1e-6)
    assert unassigned < 1e-9
    # a device the plot does not name for itself shows up as what no device holds
    _, _, unassigned = bench.mirror_split(mirror_plot({"x25": (4e6, 0.0)}, {}, extra=1e6), names, OFFSETS, shape)
    assert unassigned == pytest.approx(0.2, rel=1e-6)


SCHEMATIC = """* test schematic
.subckt vco VCTRL EN BAND0 BAND1 BAND2 BAND3 OUT VDDA VSS
xvi PB VCTRL SD VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8
xrd SD RD VSS sky130_fd_pr__res_high_po w=0.69 l=24
xro PB RO VSS sky130_fd_pr__res_high_po w=0.69 l=90
xpb_0 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
xpb_1 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
xpc NB PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
xnb_0 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
xnb_1 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
xs1_0 B1_0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xs1_1 B1_1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends vco
"""

EXTRACTED = """* test extraction
.subckt vco VCTRL EN BAND0 BAND1 BAND2 BAND3 OUT VDDA VSS
X10 pb VCTRL sd VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=8 mult=8
X58 rd sd VSS sky130_fd_pr__res_high_po_0p69 l=24
X108 pb net_4 VSS sky130_fd_pr__res_high_po_0p69 l=30
X31 net_1 net_4 VSS sky130_fd_pr__res_high_po_0p69 l=30
X97 net_1 ro VSS sky130_fd_pr__res_high_po_0p69 l=30
X103 VDDA pb pb VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=2 mult=2
X11 nb pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
X25 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
X26 VSS nb nb VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
X68 b1_0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X90 b1_1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X77 vq vq VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X69 b1_0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
C1 nb 0 1f
.ends vco
"""


def test_schematic_names_map_numbered_devices_to_schematic_ones(tmp_path):
    schematic, extracted = tmp_path / "vco.spice", tmp_path / "extracted.spice"
    schematic.write_text(SCHEMATIC)
    extracted.write_text(EXTRACTED)
    names = bench.schematic_names(extracted, schematic)
    assert names == {"xdut.x10": "xvi", "xdut.x58": "xrd", "xdut.x108": "xro", "xdut.x31": "xro",
                     "xdut.x97": "xro", "xdut.x103": "xpb", "xdut.x11": "xpc", "xdut.x25": "xnb",
                     "xdut.x26": "xnb", "xdut.x68": "xs1_0", "xdut.x90": "xs1_1", "xdut.x77": "x77",
                     "xdut.x69": "x69"}
    # the schematic run by itself keeps its own names, repeats as one
    own = bench.schematic_names(schematic, schematic)
    assert own["xdut.xnb_0"] == own["xdut.xnb_1"] == "xnb"
    assert own["xdut.xs1_0"] == "xs1_0"


def test_gate_steps_scale_with_each_diode(tmp_path):
    schematic, extracted = tmp_path / "vco.spice", tmp_path / "extracted.spice"
    schematic.write_text(SCHEMATIC)
    extracted.write_text(EXTRACTED)
    # two 4 um NB diodes, two 8 um PB diodes (one device of m=2)
    assert bench.gate_currents(schematic) == pytest.approx({"nb": 2e-6, "pb": 2e-6})
    assert bench.gate_currents(extracted) == pytest.approx({"nb": 2e-6, "pb": 2e-6})
    four = SCHEMATIC.replace("xnb_1 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4",
                             "xnb_1 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12")
    schematic.write_text(four)
    assert bench.gate_currents(schematic) == pytest.approx({"nb": 4e-6, "pb": 2e-6})
    schematic.write_text(SCHEMATIC.replace("PB PB VDDA", "PB NB VDDA"))
    with pytest.raises(SimulationError):
        bench.gate_currents(schematic)
    schematic.write_text(SCHEMATIC.replace("w=4 l=0.3", "w=four l=0.3"))
    with pytest.raises(SimulationError):
        bench.gate_currents(schematic)


def test_gain_departure_refuses_gains_off_the_band_table():
    bound = bench.GAIN_BOUND
    # the present runs: ss 537 against 557, tt 644 against 631, ff 731 against 742 MHz/V, and
    # band 1 at ss 476 against 509
    assert noise.gain_departure(537e6, 557e6, bound) == pytest.approx(537 / 557 - 1)
    assert noise.gain_departure(644e6, 631e6, bound) == pytest.approx(644 / 631 - 1)
    assert noise.gain_departure(731e6, 742e6, bound) == pytest.approx(731 / 742 - 1)
    assert noise.gain_departure(476e6, 509e6, bound) == pytest.approx(476 / 509 - 1)
    # 1 uA steps on a four-times chain read 15% off, either way
    for through in (1.15 * 605e6, 0.85 * 605e6):
        with pytest.raises(noise.NoiseError):
            noise.gain_departure(through, 605e6, bound)
    with pytest.raises(noise.NoiseError):
        noise.gain_departure(644e6, 631e6, 0.01)
    for through, kvco in ((float("nan"), 605e6), (605e6, 0.0), (605e6, -605e6)):
        with pytest.raises(noise.NoiseError):
            noise.gain_departure(through, kvco, bound)


# frequency modulation

def modulated_ring(rate=1.0e9, deviation=6e6, swing=2e-3, lag=0.4, modulation=1e6, stop=2.1e-6, step=5e-12):
    """Rising edges of a ring whose frequency is rate + deviation cos(w t), and a gate waveform
    of swing cos(w t + lag) on 0.5 V with a ripple of 20 mV at the ring's own rate."""
    omega = 2 * math.pi * modulation
    time = np.arange(0, stop, step)
    cycles = rate * time + deviation / omega * np.sin(omega * time)
    rises = np.interp(np.arange(1, math.floor(cycles[-1])), cycles, time)
    gate = 0.5 + swing * np.cos(omega * time + lag) + 0.02 * np.sin(2 * math.pi * cycles)
    return rises, time, gate


def test_fm_gain_reads_a_known_modulation():
    rises, time, gate = modulated_ring()
    gain, rate_tone, gate_tone = noise.fm_gain(rises, time, gate, 1e6)
    assert abs(rate_tone) == pytest.approx(6e6, rel=1e-3)
    assert abs(gate_tone) == pytest.approx(2e-3, rel=1e-3)
    # the rate leads the gate by the gate's own lag
    assert gain == pytest.approx(3e9 * complex(math.cos(-0.4), math.sin(-0.4)), rel=2e-3)
    rises, time, gate = modulated_ring(swing=-2e-3, lag=0.0)
    gain, _, _ = noise.fm_gain(rises, time, gate, 1e6)
    assert gain.real == pytest.approx(-3e9, rel=2e-3)
    assert abs(gain.imag) < 1e-2 * 3e9


def test_fm_gain_refuses_a_short_or_garbled_run():
    rises, time, gate = modulated_ring(stop=0.5e-6)
    with pytest.raises(noise.NoiseError):
        noise.fm_gain(rises, time, gate, 1e6)
    rises, time, gate = modulated_ring()
    with pytest.raises(noise.NoiseError):
        noise.fm_gain(rises[::-1], time, gate, 1e6)
    with pytest.raises(noise.NoiseError):
        noise.fm_gain(rises, time, gate[:-1], 1e6)
    with pytest.raises(noise.NoiseError):
        noise.fm_gain(rises, time, np.full(time.shape, 0.5), 1e6)


def test_tone_sensitivities_solve_both_gates_at_the_tone():
    gains = np.array([3.0e9, -1.1e9 * complex(1, 0.1)])
    gates = np.array([[2e-3 * complex(0.9, -0.2), -1e-4], [1e-4j, -1.5e-3]])
    rates = gates @ gains
    assert noise.tone_sensitivities(gates, rates) == pytest.approx(gains, rel=1e-9)
    assert noise.tone_sensitivities(gates[::-1], rates[::-1]) == pytest.approx(gains, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.tone_sensitivities([[1e-3, 1e-3], [2e-3, 2e-3]], [1e6, 2e6])
    with pytest.raises(noise.NoiseError):
        noise.tone_sensitivities([[1e-3, 0]], [1e6])


def fm_script():
    import importlib.util
    path = Path(__file__).resolve().parent.parent / "scripts" / "noise_fm_check.py"
    spec = importlib.util.spec_from_file_location("noise_fm_check", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ring_waves(nb_swing, pb_swing, deviation=6e6, stop=2.3e-6):
    """Waveforms of a ring modulated by `deviation` at 1 MHz, with NB and PB swinging in phase
    with it, sampled as a transient would give them."""
    rises, time, _ = modulated_ring(deviation=deviation, stop=stop)
    omega = 2 * math.pi * 1e6
    cycles = 1e9 * time + deviation / omega * np.sin(omega * time)
    return {"time": time, "v(r1)": 0.9 + 0.9 * np.sin(2 * math.pi * cycles),
            "v(nb)": 0.5 + nb_swing * np.cos(omega * time), "v(pb)": 1.0 + pb_swing * np.cos(omega * time)}


def test_fm_check_reads_the_driven_gate_and_keeps_a_still_one():
    script = fm_script()
    reading = script.tones(ring_waves(2e-3, 1e-6), 1.8, 0.12e-6, "nb")
    assert reading["gain"].real == pytest.approx(3e9, rel=2e-3)
    assert abs(reading["gates"]["pb"]) == pytest.approx(1e-6, rel=1e-2)
    reading = script.tones(ring_waves(1e-6, -5e-3), 1.8, 0.12e-6, "pb")
    assert reading["gain"].real == pytest.approx(-1.2e9, rel=2e-3)
    assert script.sine_source("nb", 4e-6) == "igate 0 nb sin(0 4e-06 1e+06 2e-08)"
    assert script.sine_source("pb", 1e-6).startswith("igate pb 0 ")
    with pytest.raises(noise.NoiseError):
        script.tones(ring_waves(1e-6, -5e-3), 1.8, 0.12e-6, "nb")


def test_probed_oscillator_reads_a_schematic_with_a_title(tmp_path):
    schematic = tmp_path / "vco.spice"
    schematic.write_text("* vco: test schematic\n\n" + (CASES / "noise_vco_small.spice").read_text().split("\n", 1)[1])
    assert bench.probed_vco(schematic).splitlines()[0].split()[:2] == [".subckt", "vco_probe"]


def test_read_record_checks_file_and_corner(tmp_path):
    with pytest.raises(ValueError, match="run the noise bench first"):
        bench.read_record(tmp_path, "ss")
    (tmp_path / "noise.json").write_text('{"corner": "tt", "band": 3}')
    assert bench.read_record(tmp_path, "tt")["band"] == 3
    with pytest.raises(ValueError, match="from tt, not ss"):
        bench.read_record(tmp_path, "ss")
    (tmp_path / "noise.json").write_text("{corner")
    with pytest.raises(ValueError):
        bench.read_record(tmp_path, "tt")
