import math
import time

import numpy as np
import pytest

from esparl.model import Converter, Filter, Loop, Plant

VOLTS = [0.6, 0.75, 0.9, 1.05, 1.2]
SWEEP = [0.2 + 0.1 * k for k in range(16)]


def converter(up=None, down=None, codes=(3, 11, 23), vdda=1.8):
    """A pd sweep from 0.2 to 1.7 V, flat unless curves are given (one per code)."""
    flat = [[1.0] * len(SWEEP) for _ in codes]
    return {"vcp_v": SWEEP, "codes": list(codes), "up_scale": up or flat,
            "dn_scale": down or flat, "vdda_v": vdda}


def case(kvco=300e6, centre=1.0e9, step=0.05, fd_sign=1.0):
    """Linear bands 5% apart, tt-like filter and converter, 2 uA a code."""
    bands = {}
    for band in range(16):
        middle = centre * (1 - step * band)
        bands[str(band)] = [VOLTS, [middle + kvco * (v - 0.9) for v in VOLTS]]
    unit = 2e-6
    return {
        "corner": "test", "f_ref": 50e6, "bands": bands,
        "filter": {"r1": 20e3, "c1": 32e-12, "c2": 0.9e-12, "r3": 18e3, "c3": 0.2e-12},
        "vset_levels": [0.675, 0.9, 1.125], "vset_ohms": 1e3,
        "icp_up_a": [unit * (code + 1) for code in range(32)],
        "icp_dn_a": [unit * (code + 1) for code in range(32)],
        "fd_a": [fd_sign * 2 * unit * (code + 1) for code in range(32)],
        "mirror_tau_s": 60e-9, "converter": converter(), "source": "test",
    }


def count_rises(plant, cycles, **codes):
    controls = dict(en=1, band=0, icp=10, nsel=2, vset=2, loop_en=0)
    controls.update(codes)
    return sum(len(plant.step(**controls)[0]) for _ in range(cycles))


@pytest.mark.parametrize("nsel, ratio, hertz, expected", [
    (0, 12, 0.9e9, 96),     # DIVCLK 150 MHz
    (1, 16, 0.85e9, 68),    # 106.25 MHz
    (2, 20, 1.0e9, 64),     # 100 MHz
])
def test_divclk_count_over_a_window(nsel, ratio, hertz, expected):
    # a flat tuning curve holds the frequency exactly
    flat = case(kvco=0.0, centre=hertz)
    plant = Plant(flat, start_phase=0.1)
    assert count_rises(plant, 32, nsel=nsel) == expected
    assert plant.ratio == ratio
    assert plant.frequency == pytest.approx(hertz)


def test_divclk_edges_lie_inside_the_period_and_apart():
    plant = Plant(case(kvco=0.0, centre=1.0e9), start_phase=0.3)
    for _ in range(5):
        rises, _ = plant.step(1, 0, 10, 2, 2, 0)
        assert len(rises) == 2
        assert all(0 <= r < 20e-9 for r in rises)
        assert rises[1] - rises[0] == pytest.approx(10e-9, abs=1e-15)
    # I rises at u = 0 and DIVCLK with it, 0.7 of a 20 ns feedback cycle after the start
    assert rises[0] == pytest.approx(4e-9, abs=1e-15)


def test_frequency_scale_moves_the_count():
    plant = Plant(case(kvco=0.0, centre=1.0e9), start_phase=0.1)
    plant.frequency_scale = 1.2
    assert count_rises(plant, 32) == 76     # 64 x 1.2 = 76.8


def test_disabled_oscillator_gives_no_edges():
    plant = Plant(case())
    assert count_rises(plant, 10, en=0) == 0
    assert plant.frequency == 0.0


def test_vset_forcing_reaches_each_level():
    for vset, level in ((1, 0.675), (3, 1.125)):
        plant = Plant(case(), vctrl=0.9)
        plant.step(1, 0, 10, 2, vset, 0)
        moved = (plant.state[1] - 0.9) / (level - 0.9)
        # C1 through 1 kohm: 1 - exp(-20 ns / 32 ns) after one cycle
        assert moved == pytest.approx(1 - math.exp(-20 / 33.1), abs=0.03)
        for _ in range(9):
            plant.step(1, 0, 10, 2, vset, 0)
        assert plant.vctrl == pytest.approx(level, abs=1e-3)
        assert plant.state[1] == pytest.approx(level, abs=1e-3)


def test_loop_off_holds_the_filter():
    plant = Plant(case(), start_phase=0.6, vctrl=0.8)
    for _ in range(20):
        plant.step(1, 0, 10, 2, 0, 0)
    assert plant.state == pytest.approx([0.8, 0.8, 0.8], abs=1e-9)


@pytest.mark.parametrize("start_phase", [0.3, 0.45, 0.6])
def test_loop_locks_with_phok_high(start_phase):
    plant = Plant(case(), start_phase=start_phase, vctrl=0.9)
    for _ in range(400):
        rises, phok = plant.step(1, 0, 10, 2, 0, 1)
    assert phok == 1
    assert plant.vctrl == pytest.approx(0.9, abs=2e-3)
    # REF rises as I falls, so one DIVCLK edge sits on REF and the other 10 ns later
    assert len(rises) == 2
    middle = [r for r in rises if 5e-9 < r < 15e-9]
    assert middle and middle[0] == pytest.approx(10e-9, abs=5e-12)


def test_frequency_detector_pulls_in_with_its_sign():
    # 5% slow: REF leads, the FD must pump C1 up; with the sign reversed it pumps down
    right = Plant(case(), start_phase=0.0, vctrl=0.9 - 50e6 / 300e6)
    wrong = Plant(case(fd_sign=-1.0), start_phase=0.0, vctrl=0.9 - 50e6 / 300e6)
    start = right.state[1]
    phoks = []
    for _ in range(40):
        phoks.append(right.step(1, 0, 10, 2, 0, 1)[1])
        wrong.step(1, 0, 10, 2, 0, 1)
    assert 0 in phoks
    assert right.state[1] > start + 0.01
    assert wrong.state[1] < start - 0.01


def test_mirror_follows_an_icp_change():
    plant = Plant(case())
    for _ in range(100):
        plant.step(1, 0, 0, 2, 2, 0)
    assert plant.currents[0] == pytest.approx(2e-6, rel=1e-6)
    plant.step(1, 0, 31, 2, 2, 0)
    # one period after the change: 1 - exp(-20/60) of the way to 64 uA
    expected = 64e-6 + (2e-6 - 64e-6) * math.exp(-20 / 60)
    assert plant.currents[0] == pytest.approx(expected, rel=1e-6)
    assert plant.currents[2] == pytest.approx(2 * expected, rel=1e-6)


def test_fast_enough_for_a_lock_run():
    plant = Plant(case(), start_phase=0.2, vctrl=0.8)
    started = time.process_time()
    for cycle in range(1500):
        plant.step(1, 0, 10, 2, 2 if cycle < 300 else 0, int(cycle >= 300))
    assert time.process_time() - started < 5.0


def test_garbled_cases_fail():
    broken = case()
    del broken["vset_ohms"]
    with pytest.raises(ValueError):
        Plant(broken)
    short = case()
    short["icp_up_a"] = short["icp_up_a"][:31]
    with pytest.raises(ValueError):
        Plant(short)
    uneven = case()
    uneven["bands"]["3"] = [VOLTS, [1e9, 1.1e9]]
    with pytest.raises(ValueError):
        Plant(uneven)
    missing = case()
    del missing["bands"]["15"]
    with pytest.raises(ValueError):
        Plant(missing)
    with pytest.raises(ValueError):
        Plant(case()).step(1, 0, 10, 3, 0, 1)


def test_phase_step_matches_the_interval_model():
    # REF 2 ns after I falls, converters already settled at code 10 (22 uA). The interval
    # model's first REF edge comes after a cycle of pulses, so the plant trails it by one.
    loaded = case()
    volts, freqs = np.array(VOLTS), np.array(loaded["bands"]["0"][1])
    reference = Loop(volts, freqs, 20, 22e-6, 22e-6, filt=Filter(**loaded["filter"])).simulate(0.9, 2e-9, 80)
    plant = Plant(loaded, start_phase=0.6, vctrl=0.9)
    plant.currents = np.array([22e-6, 22e-6, 44e-6])
    errors = []
    for _ in range(81):
        errors.append(((plant.phase % 1.0) - 0.5) * 20 / plant.oscillator(0, plant.vctrl))
        plant.step(1, 0, 10, 2, 0, 1)
    assert np.array(errors[1:]) * 1e9 == pytest.approx(reference["phase_error"] * 1e9, abs=0.02)


def test_converter_falls_to_zero_at_its_own_rail():
    flat = Converter(converter())
    # UP is sourced from VDDA: it falls from the sweep's last point (1.7 V) to 0 at 1.8 V
    assert flat.sourcing(11, 0.9) == 1.0
    assert flat.sourcing(11, 1.75) == pytest.approx(0.5)
    assert flat.sourcing(11, 1.8) == 0.0
    assert flat.sourcing(11, 2.0) == 0.0
    assert flat.sourcing(11, 0.05) == 1.0
    # DN sinks to VSS: it falls from 0.2 V to 0 at 0 V and holds towards VDDA
    assert flat.sinking(11, 0.15) == pytest.approx(0.75)
    assert flat.sinking(11, 0.0) == 0.0
    assert flat.sinking(11, -0.1) == 0.0
    assert flat.sinking(11, 1.79) == 1.0


def test_converter_reads_its_curves_and_codes_between():
    drooping = [[1.0] * 13 + [0.9, 0.6, 0.2] for _ in range(3)]
    levels = [[0.8] * 16, [1.0] * 16, [1.4] * 16]
    measured = Converter(converter(up=drooping, down=levels))
    assert measured.sourcing(11, 1.6) == pytest.approx(0.6)
    assert measured.sourcing(11, 1.65) == pytest.approx(0.4)
    assert measured.sourcing(11, 1.75) == pytest.approx(0.1)
    # codes 3, 11, 23 measured; 7 and 17 lie half way, the ends take the nearest curve
    assert measured.sinking(7, 0.9) == pytest.approx(0.9)
    assert measured.sinking(17, 0.9) == pytest.approx(1.2)
    assert measured.sinking(0, 0.9) == pytest.approx(0.8)
    assert measured.sinking(31, 0.9) == pytest.approx(1.4)
    assert measured.sinking(23, 0.1) == pytest.approx(0.7)


def test_garbled_converter_sweeps_fail():
    for broken in (converter(up=[[1.0] * 15] * 3),
                   converter(down=[[1.0] * 15 + [-0.1]] * 3),
                   converter(codes=(11, 3, 23)),
                   converter(codes=(3, 11, 32)),
                   converter(vdda=1.7),
                   converter(up=[[1.0] * 15 + [float("nan")]] * 3)):
        with pytest.raises(ValueError):
            Converter(broken)
    missing = converter()
    del missing["vdda_v"]
    with pytest.raises(ValueError):
        Converter(missing)
    no_sweep = case()
    del no_sweep["converter"]
    with pytest.raises(ValueError):
        Plant(no_sweep)


def test_tuning_curve_holds_its_ends():
    plant = Plant(case())
    # band 2 is 0.9 GHz at 0.9 V with 300 MHz/V over 0.6 to 1.2 V
    assert plant.oscillator(2, 1.05) == pytest.approx(0.945e9)
    assert plant.oscillator(2, 1.2) == pytest.approx(0.99e9)
    assert plant.oscillator(2, 1.7) == pytest.approx(0.99e9)
    assert plant.oscillator(2, 0.2) == pytest.approx(0.81e9)
    assert plant.oscillator(2, -0.3) == pytest.approx(0.81e9)


def closed_run(model, band, cycles, vctrl=0.9):
    plant = Plant(model, start_phase=0.3, vctrl=vctrl)
    trace = []
    for _ in range(cycles):
        _, phok = plant.step(1, band, 10, 2, 0, 1)
        trace.append((plant.vctrl, plant.frequency, phok, plant.state.copy()))
    return plant, trace


@pytest.mark.parametrize("band, limit", [(0, 1.7), (15, 0.2)])
def test_unreachable_target_rails_the_filter(band, limit):
    # Band 0 tops out 10% under 1.0 GHz, or band 15 bottoms out 10% over it: the FD drives
    # the filter to the rail on the target's side, where that converter runs out of room.
    model = case(kvco=300e6, centre=0.81e9 if band == 0 else 4.76e9)
    plant, trace = closed_run(model, band, 600)
    states = np.array([state for *_, state in trace])
    assert states.min() >= 0.0 and states.max() <= 1.8
    frequencies = np.array([f for _, f, _, _ in trace])
    assert np.all(np.abs(frequencies / 1.0e9 - 1) > 0.05)
    final = plant.vctrl
    if band == 0:
        assert limit < final <= 1.8
        assert plant.frequency == pytest.approx(0.9e9)
    else:
        assert 0.0 <= final < limit
        assert plant.frequency == pytest.approx(1.1e9)
    # PHOK comes and goes as the phase slips, never in a run of 64
    runs = "".join(str(phok) for _, _, phok, _ in trace).split("0")
    assert max(len(run) for run in runs) < 64
