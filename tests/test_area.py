import pytest

from esparl import area
from esparl.measure import MeasureError

BLOCK = """* test block
xn out in VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xr a b VSS sky130_fd_pr__res_high_po w=0.35 l=10
xc top VSS sky130_fd_pr__cap_mim_m3_1 w=10
+ l=20
xf d ck q VDD VSS sky130_fd_sc_hd__dfxtp_1
"""
LEF = """MACRO sky130_fd_sc_hd__dfxtp_1
  CLASS CORE ;
  SIZE 7.36 BY 2.72 ;
END sky130_fd_sc_hd__dfxtp_1
"""


def test_footprints_by_kind():
    areas = area.footprints(BLOCK, area.cell_sizes(LEF))
    assert areas["transistors"] == pytest.approx((2 * 1.0 + 0.5) * (2 + 0.5))
    assert areas["resistors"] == pytest.approx(0.85 * 12.2)
    assert areas["mim"] == pytest.approx(11.2 * 21.2)
    assert areas["cells"] == pytest.approx(7.36 * 2.72)


def test_estimate_scales_devices_and_keeps_mim():
    oscillator = {"transistors": 100.0, "resistors": 50.0, "mim": 200.0, "cells": 0.0}
    ratio = area.drawn_ratio(950.0, oscillator)
    assert ratio == pytest.approx(5.0)
    block = {"transistors": 10.0, "resistors": 0.0, "mim": 1000.0, "cells": 2.0}
    assert area.estimate(block, ratio) == pytest.approx(1060.0)


@pytest.mark.parametrize("text", [BLOCK.replace("w=4 ", "w=four "), BLOCK.replace(" l=0.5", ""),
                                  BLOCK + "xq a b sky130_fd_pr__diode_pw2nd_05v5 area=1\n"])
def test_garbled_devices_fail(text):
    with pytest.raises(MeasureError):
        area.footprints(text, area.cell_sizes(LEF))


def test_a_cell_without_its_size_fails():
    with pytest.raises(MeasureError):
        area.footprints(BLOCK, {})


def test_a_drawing_smaller_than_its_devices_fails():
    with pytest.raises(MeasureError):
        area.drawn_ratio(120.0, {"transistors": 100.0, "resistors": 50.0, "mim": 0.0, "cells": 0.0})
