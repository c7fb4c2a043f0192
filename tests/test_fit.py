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


# esparl_ctrl's trim on the model's counts

def test_trimmed_code_divides_as_the_controller():
    # MID 243, SIDE 274: a chord of 31 counts gives ICP + 1 = round(243 / 31) = 8
    assert fit.trimmed_code(243, 31) == 7
    assert fit.trimmed_code(243, 31.5) == 7
    # halves round up: 10 / 4 = 2.5 gives 3
    assert fit.trimmed_code(10, 4) == 2
    assert fit.trimmed_code(10, 4.01) == 1
    assert fit.trimmed_code(243, 0.5) == 31
    assert fit.trimmed_code(243, 600) == 0


@pytest.mark.parametrize("trim_k, chord", [(243, 0), (243, -31), (243, float("nan")), (243, None),
                                           (243, "31 counts"), (0, 31), (float("inf"), 31)])
def test_trimmed_code_refuses_garbled_input(trim_k, chord):
    with pytest.raises(SimulationError):
        fit.trimmed_code(trim_k, chord)


def test_trim_constant_is_read_from_the_controller(tmp_path):
    assert fit.rtl_trim_constant() == 243
    source = tmp_path / "esparl_ctrl.sv"
    source.write_text("module esparl_ctrl #(parameter int TRIM_K = 251) ();\nendmodule\n")
    assert fit.rtl_trim_constant(source) == 251
    source.write_text("module esparl_ctrl #(parameter TRIMK = 251) ();\nendmodule\n")
    with pytest.raises(SimulationError):
        fit.rtl_trim_constant(source)


def stepped_case(levels=(0.675, 0.9, 1.125), bands=range(16), slopes=None):
    """Band b runs at 1.015 GHz - 40 MHz b at 0.9 V, with 400 MHz/V unless slopes give its own."""
    slopes = slopes or {}
    table = {band: (VOLTS, [1.015e9 - 40e6 * band + slopes.get(band, 400e6) * (v - 0.9) for v in VOLTS])
             for band in bands}
    lf = {"_filter": {"r1": 20e3, "c1": 32e-12, "c2": 0.9e-12, "r3": 18e3, "c3": 0.2e-12},
          "_levels": dict(zip(("low", "mid", "high"), levels))}
    bias = {"_ipd_a": [2e-6 * (code + 1) for code in range(32)],
            "_ifd_a": [4e-6 * (code + 1) for code in range(32)]}
    return fit.lock_case(table, lf, bias, 1.02, converter())


def test_trim_takes_the_nearest_band_and_its_chord_on_the_target_side():
    # band 0 counts 259.84 at mid (band 1 249.6) and 236.8 at the low level: chord 23.04,
    # 243 / 23.04 = 10.55, so ICP + 1 = 11
    result = fit.trim(stepped_case(), 20, 243)
    assert result["band"] == 0 and result["side"] == -1
    assert result["mid_count"] == pytest.approx(259.84)
    assert result["chord"] == pytest.approx(23.04)
    assert result["code"] == 10
    assert result["vctrl"] == pytest.approx(0.9 - 0.015 / 0.4)


def test_trim_moves_a_band_that_does_not_bracket():
    # levels 0.1 V from mid: band 0 at the low level still counts 257.28, so the trim moves to
    # band 1, which reaches 259.84 at the high level with its 400 MHz/V: chord 10.24
    case = stepped_case(levels=(0.8, 0.9, 1.0), slopes={0: 100e6})
    result = fit.trim(case, 20, 243)
    assert result["band"] == 1 and result["side"] == 1
    assert result["chord"] == pytest.approx(10.24)
    assert result["code"] == 23
    assert result["vctrl"] == pytest.approx(0.9 + 0.025 / 0.4)


def test_trim_asks_for_a_band_it_has_not_run():
    with pytest.raises(fit.MissingBand) as missing:
        fit.trim(stepped_case(bands=[0]), 20, 243)
    assert missing.value.band == 1
    with pytest.raises(fit.MissingBand) as missing:
        fit.trim(stepped_case(levels=(0.8, 0.9, 1.0), bands=[0], slopes={0: 100e6}), 20, 243)
    assert missing.value.band == 1


def test_trim_refuses_bands_that_never_bracket():
    # 0.02 V either side of mid: band 0 stays above and band 1 below the target
    with pytest.raises(SimulationError):
        fit.trim(stepped_case(levels=(0.88, 0.9, 0.92)), 20, 243)


def test_lock_case_feeds_the_loop_at_the_trimmed_code():
    case = stepped_case()
    result = fit.trim(case, 20, 243)
    loop = fit.loop_for(case, result["band"], result["code"], 20, vcp=result["vctrl"])
    # code 10 is 22 uA on average, and the FD DAC's own 44 uA is twice that
    assert loop.icp_up == pytest.approx(22e-6)
    assert loop.fd_ratio == pytest.approx(2.0)
    assert loop.chord(0.8, 0.83) == pytest.approx(400e6)


@pytest.mark.parametrize("change", ["short_dac", "negative_dac", "ratio", "levels", "converter", "no_band"])
def test_lock_case_refuses_garbled_figures(change):
    table = {0: (VOLTS, [1e9 + 400e6 * (v - 0.9) for v in VOLTS])}
    lf = {"_filter": {"r1": 20e3, "c1": 32e-12, "c2": 0.9e-12, "r3": 18e3, "c3": 0.2e-12},
          "_levels": {"low": 0.675, "mid": 0.9, "high": 1.125}}
    bias = {"_ipd_a": [2e-6 * (code + 1) for code in range(32)],
            "_ifd_a": [4e-6 * (code + 1) for code in range(32)]}
    ratio, curves = 1.02, converter()
    if change == "short_dac":
        bias["_ipd_a"] = bias["_ipd_a"][:31]
    elif change == "negative_dac":
        bias["_ifd_a"][5] = -1e-6
    elif change == "ratio":
        ratio = float("nan")
    elif change == "levels":
        lf["_levels"] = {"low": 0.9, "mid": 0.9, "high": 1.125}
    elif change == "converter":
        curves["up_scale"] = curves["up_scale"][:2]
    else:
        table = {}
    with pytest.raises(SimulationError):
        fit.lock_case(table, lf, bias, ratio, curves)
