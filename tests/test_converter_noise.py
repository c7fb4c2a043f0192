import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from esparl.spice import SimulationError

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "converter_noise.py"
spec = importlib.util.spec_from_file_location("converter_noise", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

OFFSETS = np.logspace(4, np.log10(25e6), 161)
GRID = np.logspace(3, 10, 71)
CARRIER = 1e9


def noise_plot(devices):
    """A .noise plot as read from a rawfile: amplitude vectors of each device and its flicker."""
    waves = {"frequency": GRID, "onoise_spectrum": np.ones(GRID.size)}
    for name, (white, corner) in devices.items():
        flicker = white * corner / GRID
        key = f"onoise.m.{name}.msky130_fd_pr__nfet_01v8"
        waves[key] = np.sqrt(white + flicker)
        waves[key + ".1overf"] = np.sqrt(flicker)
        waves[key + ".id"] = np.sqrt(white)
    return waves


def expected(white, corner, shape, duty=0.25):
    band = 25e6 - 1e4
    white_jitter = math.sqrt(2 * duty * white * shape * band) / (2 * math.pi * CARRIER)
    flicker_jitter = math.sqrt(2 * duty ** 2 * white * corner * shape * math.log(25e6 / 1e4)) / (2 * math.pi * CARRIER)
    return white_jitter, flicker_jitter


# split by device

def test_split_white_and_flicker_of_one_device():
    shape = 3e9
    split = study.device_split(noise_plot({"xpd.xnd1": (4e-24, 1e5)}), OFFSETS, np.full(OFFSETS.size, shape))
    assert list(split) == ["xpd.xnd1"]
    assert split["xpd.xnd1"] == pytest.approx(expected(4e-24, 1e5, shape), rel=2e-3)


@pytest.mark.parametrize("first, second", [((4e-24, 1e5), (1e-24, 1e6)), ((1e-24, 1e6), (4e-24, 1e5))])
def test_split_keeps_each_device_its_own(first, second):
    shape = 1e9
    split = study.device_split(noise_plot({"xpd.xnr1": first, "xpd.xpu1": second}), OFFSETS,
                               np.full(OFFSETS.size, shape))
    assert split["xpd.xnr1"] == pytest.approx(expected(*first, shape), rel=2e-3)
    assert split["xpd.xpu1"] == pytest.approx(expected(*second, shape), rel=2e-3)


def test_split_refuses_a_plot_without_devices():
    waves = {"frequency": GRID, "onoise_spectrum": np.ones(GRID.size)}
    with pytest.raises(SimulationError):
        study.device_split(waves, OFFSETS, np.ones(OFFSETS.size))


def test_split_refuses_a_garbled_density():
    waves = noise_plot({"xpd.xnd1": (4e-24, 1e5)})
    waves["onoise.m.xpd.xnd1.msky130_fd_pr__nfet_01v8"][5] = np.nan
    with pytest.raises(SimulationError):
        study.device_split(waves, OFFSETS, np.ones(OFFSETS.size))


# netlist edits

FILTER = "\n".join(["xr1 VCP VC1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5"]
                   + [f"xc1_{k} VC1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47" for k in range(16)]) + "\n"


def test_drawn_c1_of_sixteen_units():
    assert study.drawn_c1_pf(FILTER) == pytest.approx(16 * 31.47 ** 2 * 2e-3, rel=1e-6)


def test_scale_filter_moves_r1_and_c1_opposite_ways():
    scaled = study.scale_filter(FILTER, 1.25)
    assert "res_high_po w=1.41 l=68.4\n" in scaled
    assert study.drawn_c1_pf(scaled) == pytest.approx(1.25 * study.drawn_c1_pf(FILTER), rel=1e-3)


def test_filter_edits_refuse_a_filter_without_r1_or_c1():
    with pytest.raises(SimulationError):
        study.scale_filter("xc2 VCP VSS sky130_fd_pr__cap_mim_m3_1 w=20.91 l=20.91\n", 1.1)
    with pytest.raises(SimulationError):
        study.drawn_c1_pf("xr1 VCP VC1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5\n")


PD = ("xnr1 nr_s ng VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16\n"
      "xnd1 nd_s ng VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16\n")


def test_resize_sets_size_and_junctions():
    line = study.resize(PD, "xnd1", width=16, length=6).splitlines()[1]
    assert "w=16 l=6 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16" in line
    assert study.resize(PD, "xnd1", width=12, fingers=1).splitlines()[1].endswith(
        "w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58")


def test_resize_refuses_a_missing_or_doubled_device():
    with pytest.raises(SimulationError):
        study.resize(PD, "xnd9", length=8)
    with pytest.raises(SimulationError):
        study.resize(PD + PD, "xnd1", length=8)
