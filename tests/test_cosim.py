import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

from esparl.benches.logic import reset_test
from esparl.cosim import HOLD_CYCLES, TB, build, run_lock

sys.path.insert(0, str(TB))
from cosim_lock import window_counts  # noqa: E402

CASE = Path(__file__).parent / "cases" / "model_case_tt.json"


@pytest.fixture(scope="module")
def shared_build(tmp_path_factory):
    return build(tmp_path_factory.mktemp("cosim") / "sim_build")


def scaled(case, scale):
    changed = copy.deepcopy(case)
    for band, (table, freqs) in changed["bands"].items():
        changed["bands"][band] = [table, [f * scale for f in freqs]]
    return changed


def test_reset_test_finds_no_unknown_output(tmp_path):
    assert reset_test(tmp_path) == 0


def test_window_counts():
    records = [{"rises": 2}] * 64 + [{"rises": 3}] * 32 + [{"rises": 1}] * 20
    assert window_counts(records) == [64, 64, 96]
    assert window_counts([{"rises": 2}] * 31) == []


def test_lock_at_n20_on_a_bracketing_band(tmp_path, shared_build):
    case = json.loads(CASE.read_text())
    result = run_lock(case, 2, 0.3, tmp_path, cycles=1200, build_dir=shared_build)
    assert result["locked"] == 1
    assert 5 < result["lock_us"] < 20
    assert result["cal_fail"] == 0 and result["search_fail"] == 0
    assert result["lock_rises"] == 1 and result["refused"] is None
    volts, freqs = case["bands"][str(result["band"])]
    low, _, high = (np.interp(level, volts, freqs) for level in case["vset_levels"])
    assert low <= 1.0e9 <= high
    assert HOLD_CYCLES == 256


def test_lock_with_cal_fail_is_refused(tmp_path, shared_build):
    # band 0 at VSET high 3% short of 1.0 GHz: the trim sets cal_fail, and the loop still
    # locks above VSET high, where the table goes on
    case = json.loads(CASE.read_text())
    slower = scaled(case, 0.97e9 / np.interp(case["vset_levels"][2], *case["bands"]["0"]))
    result = run_lock(slower, 2, 0.3, tmp_path, cycles=1200, build_dir=shared_build)
    assert result["cal_fail"] == 1
    assert result["lock_rises"] >= 1
    assert result["locked"] == 0 and result["lock_us"] is None
    assert "cal_fail" in result["refused"]


def test_unreachable_target_never_locks(tmp_path, shared_build):
    case = json.loads(CASE.read_text())
    unreachable = scaled(case, 0.8e9 / max(case["bands"]["0"][1]))
    result = run_lock(unreachable, 2, 0.3, tmp_path, cycles=2000, build_dir=shared_build)
    assert result["locked"] == 0 and result["lock_rises"] == 0
    assert result["cal_fail"] == 1 and result["search_fail"] == 1
    assert result["band"] == 0
    assert result["vctrl_max_v"] <= case["converter"]["vdda_v"]


def test_lock_run_fails_on_a_garbled_case(tmp_path, shared_build):
    case = json.loads(CASE.read_text())
    del case["bands"]["7"]
    with pytest.raises(RuntimeError):
        run_lock(case, 1, 0.0, tmp_path, cycles=100, build_dir=shared_build)


def test_run_without_a_build_fails(tmp_path):
    case = json.loads(CASE.read_text())
    with pytest.raises(RuntimeError):
        run_lock(case, 2, 0.3, tmp_path / "run", cycles=100, build_dir=tmp_path / "empty")
