import json

import pytest

from esparl.benches.logic import BenchError, results_of, tally, unknowns_of
from esparl.cosim import trim_code

RESULTS = """<testsuites><testsuite name="all">
<testcase classname="ctrl_bench" name="lock_n12" time="1"/>
<testcase classname="ctrl_bench" name="registers" time="1"><failure message="x"/></testcase>
<testcase classname="ctrl_bench" name="manual_mode" time="1"><error message="y"/></testcase>
</testsuite></testsuites>"""


def test_trim_code_known_answers():
    # chord 31: 193 / 31 = 6.23, so ICP + 1 = 6
    assert trim_code(193, 243, 274) == 5
    assert trim_code(193, 274, 243) == 5
    # 10 / 4 = 2.5 rounds up, as the sequencer's division does
    assert trim_code(10, 100, 104) == 2
    assert trim_code(10, 100, 105) == 1


def test_trim_code_clamps_both_ends():
    assert trim_code(193, 256, 256) == 31
    assert trim_code(193, 256, 258) == 31
    assert trim_code(193, 100, 600) == 0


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
