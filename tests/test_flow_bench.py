from pathlib import Path

import pytest

from esparl.benches.flow import (BOUNDS_FILE, BenchError, area_of, bounds_of, bounds_text,
                                 divclk_bound_ns, power_of, range_high_of, route_violations_of,
                                 slacks_of)

CASES = Path(__file__).parent / "cases"
TIMING = (CASES / "flow_timing_slow.log").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
POWER = (CASES / "flow_power.log").read_text()


def test_slacks_known_answer():
    found = slacks_of(TIMING, "ss_n40C_1v60")
    assert found["liberty"] == "sky130_fd_sc_hd__ss_n40C_1v60"
    assert found["rc"] == "max"
    assert found["divclk_ns"] == pytest.approx(5.30)
    assert found["setup"] == pytest.approx(1.4822)
    assert found["hold"] == pytest.approx(0.5610)
    assert found["phok_setup"] == pytest.approx(3.2981)
    assert found["phok_hold"] == pytest.approx(4.6826)


def test_slacks_keep_their_sign():
    text = TIMING.replace("worst slack max 1.4822", "worst slack max -0.2500")
    text = text.replace("phok slack min 4.6826", "phok slack min -0.0300")
    found = slacks_of(text, "ss_n40C_1v60")
    assert found["setup"] == pytest.approx(-0.25)
    assert found["phok_hold"] == pytest.approx(-0.03)


def test_slacks_do_not_swap_setup_and_hold():
    text = TIMING.replace("worst slack max 1.4822", "worst slack max 0.5610X")
    text = text.replace("worst slack min 0.5610", "worst slack min 1.4822")
    text = text.replace("0.5610X", "0.5610")
    found = slacks_of(text, "ss_n40C_1v60")
    assert (found["setup"], found["hold"]) == pytest.approx((0.5610, 1.4822))


def test_slacks_reject_the_wrong_corner():
    with pytest.raises(BenchError):
        slacks_of(TIMING, "ff_n40C_1v95")


def test_slacks_reject_a_missing_hold_or_phok_report():
    with pytest.raises(BenchError):
        slacks_of(TIMING.replace("worst slack min 0.5610\n", ""), "ss_n40C_1v60")
    with pytest.raises(BenchError):
        slacks_of(TIMING.replace("phok slack max 3.2981\n", ""), "ss_n40C_1v60")


def test_slacks_reject_a_corner_line_without_its_extraction():
    text = TIMING.replace(" rc max divclk 5.30", "")
    with pytest.raises(BenchError):
        slacks_of(text, "ss_n40C_1v60")
    with pytest.raises(BenchError):
        slacks_of(TIMING.replace("divclk 5.30", "divclk 5,30"), "ss_n40C_1v60")


def test_slacks_reject_a_garbled_line():
    with pytest.raises(BenchError):
        slacks_of((CASES / "flow_timing_garbled.log").read_text(), "ss_n40C_1v60")


def test_slacks_reject_no_path_at_all():
    text = TIMING.replace("worst slack max 1.4822", "worst slack max INF")
    with pytest.raises(BenchError):
        slacks_of(text, "ss_n40C_1v60")


def test_slacks_reject_an_unconstrained_endpoint():
    text = TIMING.replace("worst slack max",
                          "Warning: There is 1 unconstrained endpoint.\n  phok_fall/D\n"
                          "worst slack max")
    with pytest.raises(BenchError):
        slacks_of(text, "ss_n40C_1v60")


def test_slacks_reject_a_constraint_that_matched_nothing():
    text = "[WARNING STA-0366] port 'phok_in' not found.\n" + TIMING
    with pytest.raises(BenchError):
        slacks_of(text, "ss_n40C_1v60")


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


TUNING_LINE = ("tuning ss temp=-40.0: range_low_ghz=0.17627, range_high_ghz=1.1272, "
               "overlap_pct=50.508..92.27, band_step_pct=4.081..15.157\n"
               "row range_high, met on the schematic: 1.12715 GHz (at least 1) at ss temp=-40.0\n")


def test_range_high_known_answer():
    assert range_high_of(TUNING_LINE) == pytest.approx(1.1272)


def test_range_high_rejects_a_missing_and_a_garbled_figure():
    with pytest.raises(BenchError):
        range_high_of(TUNING_LINE.replace("range_high_ghz", "range_top_ghz"))
    with pytest.raises(BenchError):
        range_high_of(TUNING_LINE.replace("range_high_ghz=1.1272", "range_high_ghz=nan"))
    with pytest.raises(BenchError):
        range_high_of(TUNING_LINE + TUNING_LINE)


def test_divclk_bound_rounds_towards_the_faster_side():
    # 1.1272 GHz rounds up to 1.13, so 6 / 1.13 = 5.3097 ns rounds down to 5.30
    assert divclk_bound_ns(1.1272) == pytest.approx(5.30)
    assert divclk_bound_ns(2.092) == pytest.approx(2.85)
    assert divclk_bound_ns(1.2) == pytest.approx(5.00)
    with pytest.raises(BenchError):
        divclk_bound_ns(0.0)


READINGS = {"ss_n40C_1v60": 1.1272, "ss_100C_1v60": 1.172, "ff_n40C_1v95": 2.2,
            "ff_100C_1v95": 2.0}


def test_bounds_file_round_trip_and_repair_bound():
    text = bounds_text(READINGS, "abc1234")
    bounds = bounds_of(text)
    assert bounds["ss_n40C_1v60"] == pytest.approx(5.30)
    assert bounds["ss_100C_1v60"] == pytest.approx(5.08)
    assert bounds["ff_n40C_1v95"] == pytest.approx(2.72)
    assert bounds["ff_100C_1v95"] == pytest.approx(3.00)
    # the tighter slow bound, in either order of the two slow readings
    assert bounds["REPAIR"] == pytest.approx(5.08)
    swapped = dict(READINGS, ss_n40C_1v60=1.172, ss_100C_1v60=1.1272)
    assert bounds_of(bounds_text(swapped, "abc1234"))["REPAIR"] == pytest.approx(5.08)
    assert "--corner ff --at temp=100" in text and "abc1234" in text


def test_bounds_reject_a_missing_corner_and_a_garbled_value():
    with pytest.raises(BenchError):
        bounds_text({k: v for k, v in READINGS.items() if k != "ff_100C_1v95"}, "abc1234")
    text = bounds_text(READINGS, "abc1234")
    with pytest.raises(BenchError):
        bounds_of(text.replace("DIVCLK_NS_ff_n40C_1v95 = 2.72\n", ""))
    with pytest.raises(BenchError):
        bounds_of(text.replace("DIVCLK_NS_ff_n40C_1v95 = 2.72", "DIVCLK_NS_ff_n40C_1v95 = 2,72"))


def test_committed_bounds_file_reads():
    bounds = bounds_of(BOUNDS_FILE.read_text())
    assert all(0 < value < 20 for value in bounds.values())
