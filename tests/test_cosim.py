import json
from pathlib import Path

import numpy as np
import pytest

from esparl.benches.logic import reset_test
from esparl.cosim import run_lock

CASE = Path(__file__).parent / "cases" / "model_case_tt.json"


def test_reset_test_finds_no_unknown_output(tmp_path):
    assert reset_test(tmp_path) == 0


def test_lock_at_n20_on_a_bracketing_band(tmp_path):
    case = json.loads(CASE.read_text())
    result = run_lock(case, 2, 0.3, tmp_path, cycles=1200)
    assert result["locked"] == 1
    assert 5 < result["lock_us"] < 20
    assert result["cal_fail"] == 0 and result["search_fail"] == 0
    volts, freqs = case["bands"][str(result["band"])]
    low, _, high = (np.interp(level, volts, freqs) for level in case["vset_levels"])
    assert low <= 1.0e9 <= high


def test_lock_run_fails_on_a_garbled_case(tmp_path):
    case = json.loads(CASE.read_text())
    del case["bands"]["7"]
    with pytest.raises(RuntimeError):
        run_lock(case, 1, 0.0, tmp_path, cycles=100)
