from pathlib import Path

import pytest

from esparl.benches.flow import (BenchError, area_of, power_of, route_violations_of,
                                 slacks_of)

CASES = Path(__file__).parent / "cases"
TIMING = (CASES / "flow_timing_slow.log").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
POWER = (CASES / "flow_power.log").read_text()


def test_slacks_known_answer():
    liberty, setup, hold = slacks_of(TIMING, "slow")
    assert liberty == "sky130_fd_sc_hd__ss_100C_1v60"
    assert setup == pytest.approx(0.6246)
    assert hold == pytest.approx(0.4836)


def test_slacks_keep_their_sign():
    text = TIMING.replace("worst slack max 0.6246", "worst slack max -0.2500")
    assert slacks_of(text, "slow")[1] == pytest.approx(-0.25)


def test_slacks_reject_the_wrong_corner():
    with pytest.raises(BenchError):
        slacks_of(TIMING, "fast")


def test_slacks_reject_a_missing_hold_report():
    text = TIMING.replace("worst slack min 0.4836\n", "")
    with pytest.raises(BenchError):
        slacks_of(text, "slow")


def test_slacks_reject_a_garbled_line():
    with pytest.raises(BenchError):
        slacks_of((CASES / "flow_timing_garbled.log").read_text(), "slow")


def test_slacks_reject_no_path_at_all():
    text = TIMING.replace("worst slack max 0.6246", "worst slack max INF")
    with pytest.raises(BenchError):
        slacks_of(text, "slow")


def test_slacks_reject_an_unconstrained_endpoint():
    text = TIMING.replace("worst slack max",
                          "Warning: There is 1 unconstrained endpoint.\n  phok_sync/D\n"
                          "worst slack max")
    with pytest.raises(BenchError):
        slacks_of(text, "slow")


def test_slacks_reject_a_constraint_that_matched_nothing():
    text = "[WARNING STA-0366] port 'phok_in' not found.\n" + TIMING
    with pytest.raises(BenchError):
        slacks_of(text, "slow")


def test_route_takes_the_last_count_in_either_order():
    assert route_violations_of(ROUTE) == 0
    swapped = ROUTE.replace("Number of violations = 648.", "Number of violations = X.")
    swapped = swapped.replace("Number of violations = 0.", "Number of violations = 648.")
    swapped = swapped.replace("Number of violations = X.", "Number of violations = 0.")
    assert route_violations_of(swapped) == 648


def test_route_rejects_an_unfinished_run():
    text = ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(BenchError):
        route_violations_of(text)


def test_route_rejects_a_garbled_count():
    text = ROUTE.replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(BenchError):
        route_violations_of(text)


def test_power_known_answer_in_milliwatts():
    corner, milliwatts = power_of(POWER)
    assert corner == "typical"
    assert milliwatts == pytest.approx(1.902997)


def test_power_rejects_a_missing_total_and_a_garbled_one():
    lines = [line for line in POWER.splitlines() if not line.startswith("Total")]
    with pytest.raises(BenchError):
        power_of("\n".join(lines))
    with pytest.raises(BenchError):
        power_of(POWER.replace("1.902997e-03 100.0%", "1.9029?7e-03 100.0%"))


def test_area_known_answer_and_missing_line():
    assert area_of(POWER) == pytest.approx(17616.896)
    with pytest.raises(BenchError):
        area_of(POWER.replace("logic area", "logic"))
