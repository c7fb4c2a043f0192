from pathlib import Path

import numpy as np
import pytest

from esparl.benches import bias
from esparl.measure import MeasureError
from esparl.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent


# the trim's codes

def test_trim_codes_known_answer():
    # ICP + 1 = round(243 / chord), halves up: 243 / 31 = 7.84 gives 8, 243 / 486 = 0.5 gives 1
    assert bias.trim_code(31, 243) == 7
    assert bias.trim_code(486, 243) == 0
    assert bias.trim_code(487, 243) == 0
    assert bias.trim_code(8, 243) == 29
    assert bias.trim_code(7, 243) == 31
    assert bias.trim_code(0, 243) == 31


def test_trim_steps_from_the_reset_code():
    steps = bias.trim_steps(243, 11, 15)
    codes = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 18, 19, 21, 23, 26, 29, 31]
    assert steps[:-2] == [(15, code) for code in codes if code != 15]
    assert steps[-2:] == [(0, 31), (31, 0)]


def test_rtl_constants_of_the_controller():
    found = bias.rtl_trim((ROOT / "rtl" / "esparl_ctrl.sv").read_text())
    assert found == {"trim_k": 243, "hold": 32, "width": 11, "start": 15}


def test_rtl_without_its_trim_constant_is_refused():
    text = (ROOT / "rtl" / "esparl_ctrl.sv").read_text().replace("TRIM_K        = 243", "TRIM_K")
    with pytest.raises(SimulationError, match="TRIM_K"):
        bias.rtl_trim(text)


# settling

def exponential(tau, before, after, start=100e-9, stop=4e-6):
    time = np.linspace(0, stop, 40001)
    return time, np.where(time < start, before, after + (before - after) * np.exp(-(time - start) / tau))


def test_settling_of_an_exponential_step_known_answer():
    # from 16 times the final value down to within 1%: tau * ln(15 / 0.01)
    time, falling = exponential(80e-9, 32e-6, 2e-6)
    _, rising = exponential(40e-9, 2e-6, 64e-6)
    seconds = bias.step_settling(time, [falling, rising], 100e-9)
    assert seconds[0] == pytest.approx(80e-9 * np.log(15 / 0.01), rel=0.01)
    assert seconds[1] == pytest.approx(40e-9 * np.log((1 - 2 / 64) / 0.01), rel=0.01)
    step, worst = bias.worst_step([(15, 0), (15, 31)], seconds)
    assert step == (15, 0) and worst == seconds[0]


def test_settling_refuses_garbled_waves():
    time, current = exponential(80e-9, 32e-6, 2e-6)
    garbled = current.copy()
    garbled[2000] = np.nan
    with pytest.raises(MeasureError):
        bias.step_settling(time, [garbled], 100e-9)
    with pytest.raises(MeasureError):
        bias.step_settling(time, [current[:-1]], 100e-9)
    with pytest.raises(MeasureError):
        bias.step_settling(time, [], 100e-9)
    # still moving at the end of the run
    time, slow = exponential(1.5e-6, 32e-6, 2e-6)
    with pytest.raises(MeasureError):
        bias.step_settling(time, [slow], 100e-9)


def test_worst_step_refuses_unpaired_lists():
    with pytest.raises(MeasureError):
        bias.worst_step([(15, 0)], [1e-7, 2e-7])
    with pytest.raises(MeasureError):
        bias.worst_step([], [])
