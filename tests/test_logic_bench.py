import json
import sys
from pathlib import Path

import pytest

from esparl.benches.logic import BenchError, results_of, tally, unknowns_of
from esparl.cosim import trim_code

RESULTS = """<testsuites><testsuite name="all">
<testcase classname="ctrl_bench" name="lock_n12" time="1"/>
<testcase classname="ctrl_bench" name="registers" time="1"><failure message="x"/></testcase>
<testcase classname="ctrl_bench" name="manual_mode" time="1"><error message="y"/></testcase>
</testsuite></testsuites>"""


def test_trim_code_known_answers():
    # chord 31: 242 / 31 = 7.81, so ICP + 1 = 8
    assert trim_code(242, 243, 274) == 7
    assert trim_code(242, 274, 243) == 7
    # 10 / 4 = 2.5 rounds up, as the sequencer's division does
    assert trim_code(10, 100, 104) == 2
    assert trim_code(10, 100, 105) == 1


def test_trim_code_clamps_both_ends():
    assert trim_code(242, 256, 256) == 31
    assert trim_code(242, 256, 258) == 31
    assert trim_code(242, 100, 600) == 0


def test_results_of_reads_pass_failure_and_error(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert results_of(path) == {"lock_n12": True, "registers": False, "manual_mode": False}


def test_results_of_rejects_missing_and_empty(tmp_path):
    with pytest.raises(BenchError):
        results_of(tmp_path / "absent.xml")
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites><testsuite name='all'/></testsuites>")
    with pytest.raises(BenchError):
        results_of(empty)


def record(folder, name, *passed):
    checks = [{"check": f"c{i}", "passed": p, "detail": ""} for i, p in enumerate(passed)]
    (folder / f"{name}.json").write_text(json.dumps({"case": name, "checks": checks, "figures": {}}))


def test_tally_counts_failed_checks_and_crashed_cases(tmp_path):
    record(tmp_path, "clean", True, True)
    record(tmp_path, "two_misses", True, False, False)
    record(tmp_path, "failed_without_a_miss", True)
    outcome = {"clean": True, "two_misses": False, "failed_without_a_miss": False,
               "crashed": False}
    failures, records = tally(outcome, tmp_path)
    assert failures == 2 + 1 + 1
    assert records["crashed"]["checks"] == []


def test_unknowns_of_reads_the_count():
    assert unknowns_of("reset_samples = 10\nreset_unknowns = 0\n", 0) == 0
    assert unknowns_of("reset_unknowns = 26\n", 1) == 26


@pytest.mark.parametrize("output, code", [
    ("", 0),                                            # never got to the end
    ("reset_unknowns = 0\n", 1),                        # crashed after printing
    ("reset_unknowns = 3\n", 0),                        # count above zero must exit 1
    ("reset_unknowns = 0\nreset_unknowns = 0\n", 0),    # two counts
    ("reset_unknowns = x\n", 0),
])
def test_unknowns_of_rejects_a_garbled_run(output, code):
    with pytest.raises(BenchError):
        unknowns_of(output, code)


# cocotb bench helpers
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import ctrl_bench  # noqa: E402
import harness  # noqa: E402

RISES = [3e-12, 10.003e-9]


def test_window_offsets_dense_near_zero_and_sparse_elsewhere():
    assert ctrl_bench.window_offsets(-38, 89) == [-32, -16, -4, -3, -2, -1, 0, 1, 2, 3, 4,
                                                 16, 32, 48, 64, 80]
    assert ctrl_bench.window_offsets(-11, 20) == [-4, -3, -2, -1, 0, 1, 2, 3, 4, 16]
    assert ctrl_bench.window_offsets(-2, 3) == [-2, -1, 0, 1, 2, 3]


def test_offset_labels():
    assert [ctrl_bench.offset_label(d) for d in (-16, 0, 4)] == ["minus_16", "0", "plus_4"]


def test_search_count_known_answer():
    # 600 MHz over N/2 = 10 for 32 reference cycles of 20 ns
    case = {"bands": {"8": [[0.5, 1.0], [500e6, 700e6]]}, "vset_levels": [0.6, 0.75, 0.9]}
    assert ctrl_bench.search_count(case, 8, 20) == pytest.approx(38.4)
    assert ctrl_bench.search_count(case, 8, 12) == pytest.approx(64.0)


@pytest.mark.parametrize("change", [1, -1, 2, -2])
def test_changed_rises_moves_exactly_the_change_in_every_window(change):
    first = 5
    per_cycle = []
    for cycle in range(first + 96):
        kept, added = harness.changed_rises(RISES, cycle, change, first, 20e-9)
        per_cycle.append(len(kept) + len(added))
    assert per_cycle[:first] == [2] * first
    for start in range(first, first + 64):
        assert sum(per_cycle[start:start + 32]) == 64 + change


def test_changed_rises_adds_between_and_removes_the_middle_rise():
    kept, added = harness.changed_rises(RISES, 0, 1, 0, 20e-9)
    assert kept == RISES and added == [pytest.approx(11e-9)]
    kept, added = harness.changed_rises(RISES, 0, -1, 0, 20e-9)
    assert kept == [3e-12] and added == []
    kept, added = harness.changed_rises(RISES[::-1], 0, -1, 0, 20e-9)
    assert kept == [3e-12]
    assert harness.changed_rises(RISES, 7, 0, 0, 20e-9) == (RISES, [])


def test_changed_rises_rejects_what_it_cannot_place():
    with pytest.raises(ValueError):
        harness.changed_rises(RISES, 0, 3, 0, 20e-9)
    with pytest.raises(ValueError):
        harness.changed_rises([], 0, -1, 0, 20e-9)


class UnknownOutputs:
    def __init__(self, unknown_cycles):
        self.unknown_cycles = unknown_cycles


def test_checks_fail_a_case_on_unknown_outputs(tmp_path, monkeypatch):
    monkeypatch.setenv("ESPARL_BENCH_DIR", str(tmp_path))
    clean = ctrl_bench.Checks("clean")
    clean.watch(UnknownOutputs(0))
    clean.expect("something", True)
    clean.finish()
    dirty = ctrl_bench.Checks("dirty")
    dirty.watch(UnknownOutputs(2))
    dirty.expect("something", True)
    with pytest.raises(AssertionError, match="no unknown output"):
        dirty.finish()
    record = json.loads((tmp_path / "dirty.json").read_text())
    assert [item["passed"] for item in record["checks"]] == [True, False]
