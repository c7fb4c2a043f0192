import importlib.util
from pathlib import Path

import numpy as np
import pytest

from esparl.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("vco_chain_dc", ROOT / "scripts" / "vco_chain_dc.py")
chain_dc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(chain_dc)

SINGLE = """* probe
.subckt vco VCTRL EN BAND0 BAND1 BAND2 BAND3 OUT VDDA VSS
""" + "\n".join(f"{name} A B VSS model w=1 l=1" for name in chain_dc.CHAIN) + """
xns1 VN1 NB VSS VSS nmodel w=28 l=0.3 nf=8
xps1 VP1 PB VDDA VDDA pmodel w=68 l=0.35 nf=8
.ends vco
"""


def test_a_chain_repeated_three_times_counts_three():
    text = chain_dc.repeated(SINGLE, 3)
    assert chain_dc.chain_count(SINGLE) == 1
    assert chain_dc.chain_count(text) == 3
    assert "xvi_2 A B VSS model w=1 l=1" in text
    assert "xvi A B" not in text


def test_a_chain_repeated_unevenly_is_refused():
    text = chain_dc.repeated(SINGLE, 3).replace("xsw_d_2 ", "* xsw_d_2 ")
    with pytest.raises(SimulationError, match="unevenly"):
        chain_dc.chain_count(text)
    with pytest.raises(SimulationError, match="already repeated"):
        chain_dc.repeated(chain_dc.repeated(SINGLE, 2), 2)


def test_the_probed_copy_has_both_replicas_on_their_ports():
    text = chain_dc.probed(SINGLE, "vco_old")
    assert ".subckt vco_old VCTRL EN BAND0 BAND1 BAND2 BAND3 OUT VDDA VSS PN PP" in text
    assert "xns1_replica PN NB VSS VSS nmodel w=28 l=0.3 nf=8" in text
    assert "xps1_replica PP PB VDDA VDDA pmodel w=68 l=0.35 nf=8" in text
    with pytest.raises(SimulationError, match="xps1"):
        chain_dc.probed(SINGLE.replace("xps1 ", "xpx1 "), "vco_old")


def test_the_largest_difference_is_signed_and_placed():
    volts = np.linspace(0.6, 1.2, 7)
    old = np.full(7, 100.0)
    new = old.copy()
    new[2] = 102.0            # at 0.8 V
    new[4] = 97.0             # at 1.0 V, the larger
    assert chain_dc.largest_difference_pct(volts, old, new, 0.6, 1.2) == pytest.approx((-3.0, 1.0))
    assert chain_dc.largest_difference_pct(volts, new, old, 0.6, 1.2)[0] == pytest.approx(3 / 0.97)
    # outside the span counts for nothing
    assert chain_dc.largest_difference_pct(volts, old, new, 0.6, 0.9) == pytest.approx((2.0, 0.8))


def test_a_garbled_sweep_is_refused():
    volts = np.linspace(0.6, 1.2, 7)
    old = np.full(7, 100.0)
    with pytest.raises(SimulationError, match="not inside"):
        chain_dc.largest_difference_pct(volts, old, old, 1.3, 1.5)
    with pytest.raises(SimulationError, match="finite"):
        chain_dc.largest_difference_pct(volts, old, np.full(7, np.nan), 0.6, 1.2)
    with pytest.raises(SimulationError, match="rise"):
        chain_dc.largest_difference_pct(volts[::-1], old, old, 0.6, 1.2)
    with pytest.raises(SimulationError, match="matching"):
        chain_dc.largest_difference_pct(volts, old[:5], old, 0.6, 1.2)
