import math

import numpy as np
import pytest

from esparl import fit
from esparl.model import Filter, Loop
from esparl.spice import SimulationError, Waves

VOLTS = [0.6, 0.75, 0.9, 1.05, 1.2]
SWEEP = [0.2 + 0.1 * k for k in range(16)]


def converter():
    """Flat from 0.2 to 1.5 V; UP droops to 0.6 at 1.7 V, DN to 0.9 at 0.2 V."""
    up = [1.0] * 14 + [0.8, 0.6]
    down = [0.9] + [1.0] * 15
    return {"vcp_v": SWEEP, "codes": [3, 11, 23], "up_scale": [up] * 3,
            "dn_scale": [down] * 3, "vdda_v": 1.8}


def figures(**extra):
    """Block figures as the benches return them, with every private figure present."""
    unit = 2e-6
    table = {band: (VOLTS, [1.0e9 * (1 - 0.05 * band) + 300e6 * (v - 0.9) for v in VOLTS])
             for band in range(16)}
    result = {
        "pd": {"vctrl_low_v": 0.5, "vctrl_high_v": 1.3, "_up_dn_ratio": 1.02,
               "_mirror_settle_s": {0: 100e-9, 11: 300e-9, 31: 200e-9},
               "_converter": converter()},
        "loop_filter": {"_filter": {"r1": 20e3, "c1": 32e-12, "c2": 0.9e-12, "r3": 18e3, "c3": 0.2e-12,
                                    "r_source": 600.0},
                        "_levels": {"low": 0.675, "mid": 0.9, "high": 1.125}, "_vset_ohms": 450.0,
                        "lf_level_low_v": 0.675, "lf_level_mid_v": 0.9, "lf_level_high_v": 1.125},
        "bias": {"_ipd_a": [unit * (code + 1) for code in range(32)],
                 "_ifd_a": [2 * unit * (code + 1) for code in range(32)], "bias_fd_ratio": 2.0},
        "fd": {"_fd_ratio": 0.98, "fd_lead_charge_fc": 250.0, "fd_expected_charge_fc": 256.0},
        "vco": {"_table": table},
    }
    for key, value in extra.items():
        block, name = key.split("__")
        if value is None:
            del result[block][name]
        else:
            result[block][name] = value
    return result


def test_case_takes_every_private_figure():
    case, stand_ins = fit.case_from("tt", figures(), 20.0)
    assert stand_ins == []
    up, down = np.array(case["icp_up_a"]), np.array(case["icp_dn_a"])
    assert up / down == pytest.approx(np.full(32, 1.02))
    assert (up + down) / 2 == pytest.approx(2e-6 * (np.arange(32) + 1))
    assert case["fd_a"][10] == pytest.approx(0.98 * 44e-6)
    assert case["vset_levels"] == [0.675, 0.9, 1.125]
    assert case["vset_ohms"] == 450.0
    # the slowest code sets the time constant: 1% in 300 ns
    assert case["mirror_tau_s"] == pytest.approx(300e-9 / math.log(100))
    assert case["bands"]["3"][1][2] == pytest.approx(0.85e9)
    assert "esparl.fit" in case["source"]


def test_mirror_takes_the_slowest_code_in_any_order():
    reordered = figures(pd___mirror_settle_s={31: 200e-9, 0: 100e-9, 11: 300e-9})
    assert fit.case_from("tt", reordered, 20.0)[0]["mirror_tau_s"] == pytest.approx(300e-9 / math.log(100))


def test_reversed_fd_keeps_its_sign():
    case, _ = fit.case_from("tt", figures(fd___fd_ratio=-1.01), 20.0)
    assert all(value < 0 for value in case["fd_a"])


def test_stand_ins_are_listed():
    older = figures(pd___up_dn_ratio=None, bias___ipd_a=None, bias___ifd_a=None,
                    loop_filter___levels=None, loop_filter___vset_ohms=None, fd___fd_ratio=None)
    case, stand_ins = fit.case_from("tt", older, 18.0)
    assert len(stand_ins) == 6
    assert case["icp_up_a"][4] == pytest.approx(1.8e-6 * 5)
    assert case["fd_a"][4] == pytest.approx(2 * 1.8e-6 * 5 * 250 / 256)
    assert case["vset_ohms"] == 600.0
    assert "stand-ins" in case["source"]


def test_garbled_figures_fail():
    with pytest.raises(SimulationError):
        fit.case_from("tt", {key: value for key, value in figures().items() if key != "fd"}, 20.0)
    short = figures()
    del short["vco"]["_table"][15]
    with pytest.raises(SimulationError):
        fit.case_from("tt", short, 20.0)
    with pytest.raises(SimulationError):
        fit.case_from("tt", figures(bias___ipd_a=[2e-6] * 31), 20.0)
    with pytest.raises(SimulationError):
        fit.case_from("tt", figures(pd___mirror_settle_s=None), 20.0)
    with pytest.raises(SimulationError):
        fit.case_from("tt", figures(loop_filter___levels={"low": 0.9, "mid": 0.675, "high": 1.125}), 20.0)
    with pytest.raises(SimulationError):
        fit.case_from("tt", figures(pd___converter=None), 20.0)
    garbled = converter()
    garbled["dn_scale"] = garbled["dn_scale"][:2]
    with pytest.raises(SimulationError):
        fit.case_from("tt", figures(pd___converter=garbled), 20.0)


def test_count_and_lock_point():
    case, _ = fit.case_from("tt", figures(), 20.0)
    # band 0 at 0.9 V is 1.0 GHz: DIVCLK at 100 MHz gives 256 rises in 128 cycles
    assert fit.count(case, 0, 20, 0.9) == pytest.approx(256)
    assert fit.count(case, 0, 12, 0.9) == pytest.approx(256 * 20 / 12)
    # band 1 is 0.95 GHz at 0.9 V and gains 300 MHz/V
    assert fit.lock_point(case, 1, 20) == pytest.approx(0.9 + 0.05e9 / 300e6)
    assert fit.lock_point(case, 3, 16) == pytest.approx(0.9 - 0.05e9 / 300e6)
    with pytest.raises(SimulationError):
        fit.lock_point(case, 15, 20)
    # chord from mid to high: 300 MHz/V x 0.225 V at N = 20
    assert fit.chord(case, 0, 20, 1) == pytest.approx(256 * 300e6 * 0.225 / 1e9)


def test_trim_constant_aims_at_the_target():
    case, _ = fit.case_from("tt", figures(), 20.0)
    constant, per_ratio = fit.trim_constant(case, 20.0)
    assert max(per_ratio) - min(per_ratio) < 0.02 * constant
    # a current of TRIM_K / chord units must give 2.1 MHz at N = 16 in band 4
    ratio, band = 16, 4
    volts = fit.lock_point(case, band, ratio)
    side = 1 if volts > 0.9 else -1
    current = 2e-6 * constant / fit.chord(case, band, ratio, side)
    filt = Filter(**case["filter"])
    loop = Loop(np.array(VOLTS), np.array(case["bands"][str(band)][1]), ratio, current, current, filt=filt)
    assert loop.margins(volts)[2] == pytest.approx(2.1e6, rel=0.02)


def test_bench_figures_at_the_lock_point():
    from esparl.benches.model import loop_figures

    case, _ = fit.case_from("tt", figures(), 20.0)
    # band 1 locks 1 GHz at 1.067 V; code 10 gives 22 uA up and down on average, FD 0.98 x 44 uA
    result = loop_figures(case, 2, 1, 10)
    loop = Loop(np.array(VOLTS), np.array(case["bands"]["1"][1]), 20, 22e-6, 22e-6, filt=Filter(**case["filter"]))
    volts = 0.9 + 0.05e9 / 300e6
    _, margin, bandwidth = loop.margins(volts)
    assert result["bw_mhz"] == pytest.approx(bandwidth / 1e6, rel=1e-6)
    assert result["pm_deg"] == pytest.approx(margin, abs=1e-6)
    loop.fd_ratio = 0.98 * 2
    assert result["fll_pm_deg"] == pytest.approx(loop.margins(volts, frequency_detector=True)[1], abs=1e-6)
    assert result["fll_pm_deg"] < result["pm_deg"] - 10


def sweep_waves(up_amps, down_amps):
    vcp = np.linspace(0.2, 1.7, 301)
    waves = Waves({"v(v-sweep)": vcp})
    for label in ("low", "mid", "high"):
        # the probes read UP negative and DN positive into the held VCP source
        waves[f"i(vo_{label}_up)"] = -up_amps(vcp)
        waves[f"i(vo_{label}_dn)"] = down_amps(vcp)
    return vcp, waves


def test_converter_curves_from_the_pd_sweep():
    # UP 20 uA falling linearly from 1.5 V to 10 uA at 1.7 V; DN 20 uA with 1% a volt of slope
    vcp, waves = sweep_waves(lambda v: 20e-6 * np.where(v > 1.5, 1 - 2.5 * (v - 1.5), 1.0),
                             lambda v: 20e-6 * (1 + 0.01 * (v - 0.8)))
    dc = {label: ((0.3, 1.3),) for label in ("low", "mid", "high")}
    curves = fit.converter_curves(waves, dc, 1.8)
    assert curves["codes"] == [3, 11, 23]
    assert curves["vdda_v"] == 1.8
    up, down = np.array(curves["up_scale"][1]), np.array(curves["dn_scale"][1])
    # each curve is 1 at the middle of its window (0.8 V)
    assert np.interp(0.8, vcp, up) == pytest.approx(1.0)
    assert np.interp(0.8, vcp, down) == pytest.approx(1.0)
    assert np.interp(1.7, vcp, up) == pytest.approx(0.5)
    assert np.interp(1.7, vcp, down) == pytest.approx(1.009)
    assert np.interp(0.2, vcp, down) == pytest.approx(0.994)


def test_converter_curves_refuse_a_broken_sweep():
    vcp, waves = sweep_waves(lambda v: 20e-6 * np.ones_like(v), lambda v: 20e-6 * np.ones_like(v))
    dc = {label: ((0.3, 1.3),) for label in ("low", "mid", "high")}
    dead = Waves(waves)
    dead["i(vo_mid_dn)"] = np.zeros_like(vcp)
    with pytest.raises(SimulationError):
        fit.converter_curves(dead, dc, 1.8)
    short = Waves(waves)
    del short["i(vo_high_up)"]
    with pytest.raises(SimulationError):
        fit.converter_curves(short, dc, 1.8)
    with pytest.raises(SimulationError):
        fit.converter_curves(waves, dc, 1.6)


def test_loop_takes_the_converter_current_at_the_lock_point():
    case, _ = fit.case_from("tt", figures(), 20.0)
    # code 10: 22 uA mean with UP 1.02 times DN; at 1.7 V UP falls to 0.6 and DN stays at 1.0
    middle = fit.loop_for(case, 1, 10, 20, vcp=0.9)
    top = fit.loop_for(case, 1, 10, 20, vcp=1.7)
    assert middle.icp_up == pytest.approx(22e-6)
    assert top.icp_up == pytest.approx(22e-6 * (0.6 * 1.02 + 1.0) / 2.02)
    assert top.fd_ratio * top.icp_up == pytest.approx(0.8 * middle.fd_ratio * middle.icp_up)
    assert fit.loop_for(case, 1, 10, 20).icp_up == pytest.approx(22e-6)
