from types import SimpleNamespace

import numpy as np
import pytest

from esparl.benches import loop
from esparl.model import Loop
from esparl.spice import SimulationError, Waves

VOLTS = np.linspace(0.5, 1.3, 9)


def model():
    return Loop(VOLTS, 1e9 + 600e6 * (VOLTS - 0.9), 20, 10e-6, 10e-6)


def square(time, period, fall, vdd=1.8):
    """High in the half period ahead of each fall at fall + k period."""
    phase = ((time - fall) / period) % 1.0
    return np.where(phase >= 0.5, vdd, 0.0)


def waves(late, cycles=12, step=10e-12, vdd=1.8):
    time = np.arange(0, cycles * loop.T_REF, step)
    i_wave = square(time, loop.T_REF, 10e-9)
    ref = square(time, loop.T_REF, 10e-9 + late - loop.T_REF / 2)
    values = {"time": time, "v(xpll.i)": i_wave, "v(xpll.refi)": ref, "v(xpll.xbeh.ph)": np.zeros_like(time)}
    return Waves(values)


@pytest.mark.parametrize("late", [3e-9, -3e-9])
def test_run_reads_the_sign_of_the_error_and_the_count(late):
    run = loop.Run(waves(late), 1.8, 0.0, True)
    assert run.errors == pytest.approx(np.full(run.errors.size, late), abs=20e-12)
    assert np.all(run.counts == loop.RATIO)


def test_run_without_edges_fails():
    flat = waves(1e-9)
    flat["v(xpll.i)"] = np.zeros_like(flat["time"])
    with pytest.raises(SimulationError):
        loop.Run(flat, 1.8, 0.0, True)


@pytest.mark.parametrize("late", [2e-9, -8e-9, 8e-9])
def test_schedule_puts_refi_late_after_the_target(late):
    ref_to_refi, target = 0.7e-9, 95.3e-9
    delay, enable = loop.schedule(ref_to_refi, target, late)
    assert 0 <= delay < loop.T_REF
    assert enable == pytest.approx(target - 10e-9)
    cycles = (target + late - ref_to_refi - delay) / loop.T_REF
    assert cycles == pytest.approx(round(cycles), abs=1e-9)


def test_settle_top_replaces_the_oscillator_and_dividers():
    text = loop.settle_top()
    words = [line.split()[0].lower() for line in text.splitlines() if line.split()]
    assert not set(loop.BEHAVIOURAL) & set(words)
    assert words.index("xbeh") == words.index("xlf") + 1
    assert ".subckt esparl_pll_settle" in text and ".ends esparl_pll_settle" in text


def slow_tail(final, amplitude, tau, first, count, noise=0.3e-12):
    cycles = np.arange(count)
    values = np.full(count, 3e-9)
    tail = cycles >= first
    values[tail] = final + amplitude * np.exp(-(cycles[tail] - first) / tau)
    values[tail] += np.random.default_rng(5).normal(0.0, noise, np.count_nonzero(tail))
    return values


def test_settled_error_reads_the_asymptote_not_the_last_cycles():
    errors = slow_tail(4e-12, -300e-12, 24.0, 80, 80 + 60)
    fit = loop.settled_error(errors, 80, 20.0)
    assert fit["static"] == pytest.approx(4e-12, abs=0.5e-12)
    assert fit["settled"] == 1 and fit["reading"] == "fit"
    # the last ten cycles still sit some 20 ps under it
    assert np.mean(errors[-10:]) < 4e-12 - 15e-12


def test_settled_error_refuses_a_fit_across_the_fast_transient():
    errors = slow_tail(4e-12, -300e-12, 24.0, 80, 80 + 60)
    errors[80:90] += 200e-12 * np.exp(-np.arange(10) / 3.0)
    assert loop.settled_error(errors, 80, 20.0)["settled"] == 0


def test_settled_error_reads_a_run_that_stops_short_of_the_exponential():
    # a linear approach that stops dead at +1 ps fits no exponential, but has settled
    errors = slow_tail(0.0, 0.0, 20.0, 80, 80 + 60)
    errors[80:] = np.maximum(np.linspace(120e-12, -60e-12, 60), 1e-12)
    fit = loop.settled_error(errors, 80, 20.0)
    assert fit["reading"] == "flat" and fit["settled"] == 1
    assert fit["static"] == pytest.approx(1e-12, abs=0.1e-12)


def test_settled_error_refuses_a_run_still_moving():
    errors = slow_tail(0.0, 0.0, 20.0, 80, 80 + 60)
    errors[80:] = np.linspace(-120e-12, -100e-12, 60) + np.where(np.arange(60) > 50, 15e-12, 0.0)
    fit = loop.settled_error(errors, 80, 20.0)
    assert fit["settled"] == 0 and fit["reading"] == "not settled"


def test_settled_error_needs_the_fit_window():
    with pytest.raises(SimulationError):
        loop.settled_error(slow_tail(0.0, 50e-12, 20.0, 80, 90), 80, 20.0)


def test_plan_covers_the_slow_mode_and_the_model_settling():
    near = loop.plan(model(), 0.9, 2e-9)
    far = loop.plan(model(), 0.9, 8e-9)
    for item in (near, far):
        assert 5 < item["tau"] < 200
        assert item["cycles"] >= item["first"] + loop.FIT_WINDOW
        assert item["cycles"] >= item["settle"] + loop.TAIL_CYCLES
    assert far["cycles"] > near["cycles"]


def test_a_start_that_leaves_the_range_hands_off_while_the_fd_acts():
    near = loop.plan(model(), 0.9, 2e-9)
    far = loop.plan(model(), 0.9, 8e-9)
    # the 2 ns start stays inside PHOK, so the FD never acts and there is nothing to hand off
    assert near["fd_end"] is None
    with pytest.raises(SimulationError):
        loop.range_handoff(near)
    handoff = loop.range_handoff(far)
    assert handoff == far["fd_end"] - loop.RANGE_MARGIN
    assert abs(far["predicted"][handoff]) > 4e-9
    assert handoff + loop.FINE_ONSET < far["first"] < far["cycles"]


def test_model_error_is_zero_for_a_matching_response():
    response = 2e-9 * np.exp(-np.arange(60) / 10.0)
    assert loop.model_error(response, response + 5e-12, 5e-12) == pytest.approx(0.0, abs=1e-6)
    assert loop.model_error(2 * response, response, 0.0) == pytest.approx(100.0, rel=1e-6)
    assert loop.model_error(response, 2 * response, 0.0) == pytest.approx(50.0, rel=1e-6)


def test_model_error_needs_twenty_cycles():
    with pytest.raises(SimulationError):
        loop.model_error(np.ones(15), np.ones(15), 0.0)


def test_feedback_falls_find_the_half_cycles_of_the_phase_node():
    time = np.arange(0, 200e-9, 1e-9)
    phase = 0.05 + 1e5 * time          # the divider runs 0.2% fast
    falls = loop.feedback_falls(time, phase)
    expected = (np.arange(1, 4) - 0.5 - 0.05) / (1 / loop.T_REF + 1e5)
    assert falls[:3] == pytest.approx(expected, abs=1e-15)


def test_handoff_falls_between_feedback_edges():
    ref_to_refi, target = 0.65e-9, 95.3e-9
    delay, enable = loop.schedule(ref_to_refi, target, 2e-9)
    predicted = np.full(50, 100e-12)
    t_hand = loop.handoff_time(delay, enable, ref_to_refi, predicted, 30)
    refi = target + 2e-9 + 30 * loop.T_REF
    fall = refi - 100e-12
    # I, Q and DIVCLK edges come every 2.5 ns from the fall; the hand-off sits midway
    gap = ((fall - t_hand) % 2.5e-9)
    assert gap == pytest.approx(1.25e-9, abs=1e-15)
    assert fall - t_hand == pytest.approx(loop.HANDOFF_BEFORE_FALL)


def test_carried_state_skips_driven_and_body_nodes_but_keeps_flip_flop_nodes():
    text = "vvdda VDDA 0 1.8\nven EN 0 1.8\nvprobe_fd VC1_FD VC1 dc 0\n"
    waves = Waves({"time": np.array([0.0, 1e-9]), "v(vdda)": np.array([1.8, 1.8]),
                   "v(en)": np.array([1.8, 1.8]), "v(xpll.vc1)": np.array([0.8, 0.81]),
                   "v(xpll.xbeh.ph)": np.array([0.0, -0.01]), "i(vvdda)": np.array([0.0, 1e-3]),
                   "v(m.xpll.xpd.xm1.msky130_fd_pr__nfet_01v8#body)": np.array([0.0, 0.0]),
                   "v(xpll.xfd.xdn_ff.a_27_47#)": np.array([1.8, 0.0])})
    lines = loop.carried_state(waves, text)
    assert lines == [".ic v(xpll.vc1)=0.81", ".ic v(xpll.xbeh.ph)=-0.01", ".ic v(xpll.xfd.xdn_ff.a_27_47#)=0"]


def test_carried_state_needs_the_oscillator_phase():
    waves = Waves({"time": np.array([0.0, 1e-9]), "v(xpll.vc1)": np.array([0.8, 0.81])})
    with pytest.raises(SimulationError):
        loop.carried_state(waves, "")


def test_a_carried_on_deck_holds_loop_en_and_every_node():
    state = [".ic v(xpll.vc1)=0.81", ".ic v(xpll.xbeh.ph)=-0.01"]
    text = loop.deck(2, 4, 0.9, 3e-9, None, "* behavioural\n", state=state)
    assert "vloop LOOP_EN 0 {vdd}" in text
    assert text.rstrip().endswith(".ic v(xpll.xbeh.ph)=-0.01")
    assert "v(xpll.vctrl)=0.9" not in text


TOP_TEXT = """.subckt esparl_pll VDDA VSS
xpd I Q REFL LOOP_EN IPD VCP VDDA VDDD VSS pd
xfd REFI IB Q LOOP_EN IFD PHOK VC1 VDDA VDDD VSS fd
xlf VCP VC1 VCTRL VSET0 VSET1 VDDA VSS loop_filter
.ends esparl_pll
"""


def test_bench_top_probes_the_fd_current():
    lines = loop.bench_top(TOP_TEXT).splitlines()
    fd = lines.index("xfd REFI IB Q LOOP_EN IFD PHOK VC1_FD VDDA VDDD VSS fd")
    assert lines[fd + 1] == "vprobe_fd VC1_FD VC1 dc 0"
    assert sum(line.startswith("vprobe_fd") for line in lines) == 1


def test_the_product_top_has_no_probe_and_the_bench_tops_have_one():
    assert "vprobe_fd" not in loop.TOP.read_text()
    assert "vprobe_fd VC1_FD VC1 dc 0" in loop.bench_top()
    assert "vprobe_fd VC1_FD VC1 dc 0" in loop.settle_top()


def test_bench_top_probes_each_block_supply():
    lines = loop.bench_top(TOP_TEXT, supplies=True).splitlines()
    assert "xpd I Q REFL LOOP_EN IPD VCP VDDA_xpd VDDD_xpd VSS pd" in lines
    assert "xfd REFI IB Q LOOP_EN IFD PHOK VC1_FD VDDA_xfd VDDD_xfd VSS fd" in lines
    assert "xlf VCP VC1 VCTRL VSET0 VSET1 VDDA_xlf VSS loop_filter" in lines
    probes = sorted(line for line in lines if line.startswith("vsupply_"))
    assert probes == ["vsupply_fd_vdda VDDA VDDA_xfd dc 0", "vsupply_fd_vddd VDDD VDDD_xfd dc 0",
                      "vsupply_loop_filter_vdda VDDA VDDA_xlf dc 0", "vsupply_pd_vdda VDDA VDDA_xpd dc 0",
                      "vsupply_pd_vddd VDDD VDDD_xpd dc 0"]
    assert not any(line.startswith("vsupply_") for line in loop.settle_top().splitlines())


def supplied(blocks, supply_ma):
    """A run whose blocks draw the given mA on a 1.8 V rail and whose rail delivers supply_ma."""
    time = np.linspace(0, 10e-9, 11)
    values = {"time": time, "i(vvdda)": np.full(time.size, -supply_ma * 1e-3), "i(vvddd)": np.zeros(time.size)}
    for name, current in blocks.items():
        values[f"i(v.xpll.vsupply_{name})"] = np.full(time.size, current * 1e-3)
    run = loop.Run.__new__(loop.Run)
    run.waves, run.time, run.vdd = Waves(values), time, 1.8
    return run


def test_block_power_reads_each_block_and_adds_its_rails():
    run = supplied({"vco_vdda": 0.5, "pd_vdda": 0.25, "pd_vddd": 0.5, "out_buffer_vddd": 0.25}, 1.5)
    powers = loop.block_power(run, 0.0, 10e-9)
    assert powers == pytest.approx({"vco": 0.9, "pd": 1.35, "out_buffer": 0.45})


@pytest.mark.parametrize("blocks", [{"vco_vdda": 0.5, "pd_vdda": 0.25}, {}])
def test_block_power_refuses_probes_that_miss_the_supply(blocks):
    with pytest.raises(SimulationError):
        loop.block_power(supplied(blocks, 1.25), 0.0, 10e-9)


@pytest.mark.parametrize("text", [TOP_TEXT.replace("PHOK VC1 VDDA", "PHOK VCP VDDA"),
                                  TOP_TEXT.replace("xfd ", "* xfd "),
                                  TOP_TEXT + "xfd REFI IB Q LOOP_EN IFD PHOK VC1 VDDA VDDD VSS fd\n"])
def test_bench_top_refuses_a_top_without_one_fd_on_vc1(text):
    with pytest.raises(SimulationError):
        loop.bench_top(text)


def test_next_fall_keeps_the_phase_of_the_prerun():
    # last I fall 8 ns before the hand-off at 1.0 GHz: the next at 12 ns, then every 20 ns
    assert loop.next_fall(92e-9, 100e-9, 1e9, 1e9, 27.5e-9) == pytest.approx(32e-9)
    assert loop.next_fall(92e-9, 100e-9, 1e9, 1e9, 5e-9) == pytest.approx(12e-9)
    # from 1.01 GHz retuned to 1.0 GHz, the 12.12 cycles left take 12.12 ns
    left = 20 - 8e-9 * 1.01e9
    assert loop.next_fall(92e-9, 100e-9, 1.01e9, 1e9, 0.0) == pytest.approx(left * 1e-9)


def test_next_fall_refuses_a_prerun_without_a_fall_ahead():
    with pytest.raises(SimulationError):
        loop.next_fall(101e-9, 100e-9, 1e9, 1e9, 0.0)
    with pytest.raises(SimulationError):
        loop.next_fall(70e-9, 100e-9, 1e9, 1e9, 0.0)


def test_a_transistor_run_carries_its_ring_and_raises_loop_en():
    text = "vvdda VDDA 0 1.8\n"
    waves = Waves({"time": np.array([0.0, 1e-9]), "v(xpll.vco)": np.array([0.0, 1.2]),
                   "v(xpll.vc1)": np.array([0.8, 0.8])})
    lines = loop.carried_state(waves, text, "v(xpll.vco)")
    assert ".ic v(xpll.vco)=1.2" in lines
    with pytest.raises(SimulationError):
        loop.carried_state(waves, text)
    deck = loop.deck(2, 4, 0.9, 3e-9, 20e-9, state=lines)
    assert "vloop LOOP_EN 0 pwl(0 0 2e-08 0 2.01e-08 {vdd})" in deck
    assert "v(xpll.vctrl)=0.9" not in deck and ".ic v(xpll.xvco.r1)=0" not in deck
    assert "vprobe_fd VC1_FD VC1 dc 0" in deck


def test_retuning_moves_the_whole_filter_level_and_frees_the_oscillator_bias():
    state = [".ic v(xpll.vctrl)=0.81334", ".ic v(xpll.vc1)=0.81334", ".ic v(xpll.vcp)=0.81334",
             ".ic v(xpll.vc1_fd)=0.81334", ".ic v(xpll.xlf.xr1.rb)=0.81334", ".ic v(xpll.xlf.xr3.rb)=0.81334",
             ".ic v(xpll.xlf.tap_m)=0.9", ".ic v(xpll.xvco.r2)=1.1", ".ic v(xpll.xvco.vp3)=1.5",
             ".ic v(xpll.xvco.vn1)=0.2", ".ic v(xpll.xvco.b2_3)=0.4", ".ic v(xpll.vco)=1.7",
             ".ic v(xpll.xvco.sd)=0.3", ".ic v(xpll.xvco.pb)=1.0", ".ic v(xpll.xvco.net_1_155_26_42)=0.2",
             ".ic v(xpll.xvco.r12)=0.5"]
    lines = loop.retuned(state, 0.8023)
    assert lines[:6] == [line.split("=")[0] + "=0.802300" for line in state[:6]]
    assert lines[6:] == state[6:12]


def test_retuning_refuses_a_state_without_the_probe_node():
    state = [".ic v(xpll.vctrl)=0.81", ".ic v(xpll.vc1)=0.81", ".ic v(xpll.vcp)=0.81"]
    with pytest.raises(SimulationError):
        loop.retuned(state, 0.80)


# preparation: the fitted case's loop at the trimmed code

def prepared(monkeypatch, tmp_path, searched=(0, 1)):
    """prepare() on stand-in block figures: band b runs at 1.015 GHz - 40 MHz b at 0.9 V with
    400 MHz/V, the VSET levels sit at 0.675, 0.9 and 1.125 V, and the DAC gives 2 uA a code."""
    volts_seen = []

    def band_curve(band, volts):
        return [1.015e9 - 40e6 * band + 400e6 * (v - 0.9) for v in volts]

    def find_bands(bench, volts, targets, exact=False):
        volts_seen.append(volts)
        return {band: (volts, band_curve(band, volts)) for band in searched}, {}

    def sweep_bands(bench, bands, volts, period, check_off=True):
        return {band: (volts, band_curve(band, volts)) for band in bands}, {}

    def run_block(bench, block, **given):
        if block == "loop_filter":
            assert given == {"model_inputs": True}
            return {"_filter": {"r1": 20e3, "c1": 32e-12, "c2": 0.9e-12, "r3": 18e3, "c3": 0.2e-12},
                    "_levels": {"low": 0.675, "mid": 0.9, "high": 1.125}, "_vset_ohms": 450.0,
                    "_cpu_seconds": {"loop_filter_elements": 3.0}}
        assert block == "bias" and given == {"codes_only": True}
        return {"_ipd_a": [2e-6 * (code + 1) for code in range(32)],
                "_ifd_a": [4e-6 * (code + 1) for code in range(32)], "_cpu_seconds": {"bias_codes": 2.0}}

    vcp = np.linspace(0.2, 1.7, 301)
    sweep = Waves({"v(v-sweep)": vcp})
    for label in ("low", "mid", "high"):
        sweep[f"i(vo_{label}_up)"] = -20e-6 * np.ones_like(vcp)
        sweep[f"i(vo_{label}_dn)"] = 20e-6 * np.ones_like(vcp)
    window = {label: ((0.55, 1.25), 0.5, 1e-6, 1.0) for label in ("low", "mid", "high")}
    monkeypatch.setattr(loop.pd, "dc_window", lambda bench, iref_ua: window)
    monkeypatch.setattr(loop, "read_raw", lambda path: sweep)
    monkeypatch.setattr(loop, "run_block", run_block)
    monkeypatch.setattr(loop, "block_bench", lambda bench, block: SimpleNamespace(cpu_seconds={"vco_b00": 5.0}))
    monkeypatch.setattr(loop.vco_block, "find_bands", find_bands)
    monkeypatch.setattr(loop.vco_block, "sweep_bands", sweep_bands)
    bench = SimpleNamespace(rundir=tmp_path, vdd=1.8, corner=SimpleNamespace(iref_ua=20.0),
                            cpu_seconds={"pd_dc": 10.0})
    return loop.prepare(bench), volts_seen


def test_prepare_runs_at_the_trimmed_code_of_the_fitted_loop(monkeypatch, tmp_path):
    setup, volts_seen = prepared(monkeypatch, tmp_path)
    # the window reaches 0.05 V past each VSET level: 0.55 to 1.25 V already holds both
    assert volts_seen[0] == pytest.approx(list(np.linspace(0.55, 1.25, 5)))
    # band 0 counts 259.84 at mid and 236.8 at the low level: 243 / 23.04 gives ICP 10
    assert setup["band"] == 0 and setup["code"] == 10
    assert setup["trim"]["trim_k"] == 243 and setup["trim"]["chord"] == pytest.approx(23.04)
    assert setup["vctrl"] == pytest.approx(0.8625)
    assert setup["model"].icp_up == pytest.approx(22e-6)
    assert setup["model"].fd_ratio == pytest.approx(2.0)
    assert setup["table"][1] == pytest.approx(np.array(setup["model"].frequency))
    assert setup["bandwidth"] == pytest.approx(setup["model"].margins(setup["vctrl"])[2])
    assert setup["cpu"] == pytest.approx(20.0)


def test_prepare_runs_a_band_that_the_trim_reads_beyond_the_search(monkeypatch, tmp_path):
    setup, _ = prepared(monkeypatch, tmp_path, searched=(0,))
    assert setup["bands_run"] == [0, 1] and setup["band"] == 0 and setup["code"] == 10


def check_prerun(i_first_fall):
    # the transistor check's prerun: 60 ns, REF from 5 ns, read after 30 ns of free running
    time = np.arange(0, loop.CHECK_PRERUN, 10e-12)
    ref = square(time, loop.T_REF, 15e-9)
    refi = square(time, loop.T_REF, 15.6e-9)
    values = {"time": time, "v(ref)": ref, "v(xpll.refi)": refi,
              "v(xpll.i)": square(time, loop.T_REF, i_first_fall)}
    return Waves(values)


def test_the_check_aligns_on_the_one_i_fall_after_its_free_running_time():
    bench = SimpleNamespace(vdd=1.8)
    ref_to_refi, target = loop.alignment(bench, check_prerun(20.6e-9), 1e-9, loop.CHECK_FREE_RUNNING)
    assert target == pytest.approx(40.6e-9, abs=20e-12)
    assert ref_to_refi == pytest.approx(0.6e-9, abs=20e-12)


def test_the_check_refuses_a_prerun_without_an_i_fall_after_its_free_running_time():
    bench = SimpleNamespace(vdd=1.8)
    wave = check_prerun(20.6e-9)
    wave["v(xpll.i)"][:] = 0.0
    with pytest.raises(SimulationError, match="no divider or REF activity"):
        loop.alignment(bench, wave, 1e-9, loop.CHECK_FREE_RUNNING)
