"""The loop model's case, fitted to this corner's block benches."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from esparl.benches import block_bench, run_block
from esparl.blocks import fd as fd_bench
from esparl.blocks import pd as pd_bench
from esparl.blocks import vco as vco_bench
from esparl.model import RATIOS, Converter, Filter, Loop
from esparl.spice import ROOT, SimulationError, read_raw

F_REF = 50e6
CODES = 32
WINDOW_MARGIN = 0.05
TRIM_CYCLES = 128
TRIM_TARGET = 2 * TRIM_CYCLES
BANDWIDTH_TARGET = 2.1e6
CONTROLLER = ROOT / "rtl" / "esparl_ctrl.sv"
TRIM_K = re.compile(r"parameter\s+int\s+TRIM_K\s*=\s*(\d+)")


def tuning_window(pd, lf):
    """The pd window widened to hold every VSET level, so the trim's counts are read off
    measured points rather than a carried-on curve."""
    low, high = pd["vctrl_low_v"], pd["vctrl_high_v"]
    levels = levels_of(lf)
    return (min(low, levels[0] - WINDOW_MARGIN), max(high, levels[2] + WINDOW_MARGIN))


def converter_curves(waves, dc, vdda):
    """UP and DN current against VCP at each code of the pd's DC sweep, each as a fraction of
    its value at the middle of that code's window."""
    vcp = np.asarray(waves["v(v-sweep)"] if "v(v-sweep)" in waves else waves["v(vcp_set)"], dtype=float)
    codes = sorted(pd_bench.CODES.items(), key=lambda item: item[1])
    up_scale, dn_scale = [], []
    for label, _ in codes:
        middle = 0.5 * sum(dc[label][0])
        for source, scales in (("up", up_scale), ("dn", dn_scale)):
            current = np.abs(np.asarray(waves[f"i(vo_{label}_{source})"], dtype=float))
            if current.shape != vcp.shape:
                raise SimulationError(f"the pd sweep's {label} {source} current has "
                                      f"{current.size} points for {vcp.size} VCP values")
            at_middle = float(np.interp(middle, vcp, current))
            if not at_middle > 0:
                raise SimulationError(f"the pd's {label} {source} current is zero mid-window")
            scales.append((current / at_middle).tolist())
    curves = {"vcp_v": vcp.tolist(), "codes": [code for _, code in codes],
              "up_scale": up_scale, "dn_scale": dn_scale, "vdda_v": float(vdda)}
    try:
        Converter(curves)
    except ValueError as error:
        raise SimulationError(f"the pd sweep gives no usable converter curves: {error}") from None
    return curves


def pd_runs(bench):
    """The pd bench's window and mirror runs alone. Its charge sweep and ripple run take
    more CPU than the model's whole budget leaves, and the model reads neither. The
    converters' curves are read back from the window sweep's own output."""
    own = block_bench(bench, "pd")
    dc = pd_bench.dc_window(own, bench.corner.iref_ua)
    curves = converter_curves(read_raw(own.rundir / "pd_dc.raw"), dc, bench.vdd)
    return {"vctrl_low_v": dc["mid"][0][0], "vctrl_high_v": dc["mid"][0][1],
            "_up_dn_ratio": dc["mid"][3], "_mirror_settle_s": pd_bench.mirror_settling(own),
            "_converter": curves}


def vco_runs(bench, window):
    """The vco bench's band table alone, over the window. Its enable-off runs are left out
    because the model reads none of them."""
    own = block_bench(bench, "vco")
    low, high = window
    volts = list(np.linspace(low, high, vco_bench.LEVELS))
    table, _ = vco_bench.sweep_chains(own, volts, check_off=False)
    return {"_table": table, "_cpu_seconds": dict(own.cpu_seconds)}


def fd_runs(bench):
    """The fd bench's charge run alone, for the same reason. PHOK and leakage are left out."""
    own = block_bench(bench, "fd")
    code = fd_bench.ICP_CODE
    (lead_fc, lag_fc, _), _, ifd = fd_bench.run_charge(own, code)
    lead = fd_bench.LEAD
    return {"fd_lead_charge_fc": lead_fc,
            "fd_expected_charge_fc": 2 * fd_bench.icp_amps(code, bench.corner.iref_ua) * lead * 1e15,
            "_fd_ratio": fd_bench.charge_ratio(lead_fc, lag_fc, ifd * lead * 1e15)}


def run_blocks(bench, workers=2):
    """pd, loop_filter, bias and fd, then the vco over their window; two chains at once
    unless workers is 1."""
    results = {}

    def analog_chain():
        results["pd"] = pd_runs(bench)
        results["loop_filter"] = run_block(bench, "loop_filter", model_inputs=True)
        window = tuning_window(results["pd"], results["loop_filter"])
        results["vco"] = vco_runs(bench, window)

    def converters():
        results["bias"] = run_block(bench, "bias", codes_only=True)
        results["fd"] = fd_runs(bench)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for job in [pool.submit(analog_chain), pool.submit(converters)]:
            job.result()
    return results


def converter_split(ipd, ratio):
    """UP and DN currents of each code from the bias DAC's current and the pd's UP/DN ratio."""
    return ipd * 2 * ratio / (1 + ratio), ipd * 2 / (1 + ratio)


def levels_of(lf):
    if "_levels" in lf:
        levels = lf["_levels"]
        return [float(levels[name]) for name in ("low", "mid", "high")]
    return [float(lf[f"lf_level_{name}_v"]) for name in ("low", "mid", "high")]


def case_from(corner, figures, iref_ua, f_ref=F_REF):
    """The model case from the block figures, and a list of what had to be filled in from
    an older figure because the newer one was not returned."""
    missing = [block for block in ("pd", "loop_filter", "bias", "fd", "vco") if block not in figures]
    if missing:
        raise SimulationError(f"the model fit lacks the {', '.join(missing)} bench")
    pd, lf, bias, fd, vco = (figures[block] for block in ("pd", "loop_filter", "bias", "fd", "vco"))
    stand_ins = []

    # tuning table
    bands = {}
    for band, (volts, freqs) in vco["_table"].items():
        volts, freqs = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
        order = np.argsort(volts)
        bands[str(int(band))] = [volts[order].tolist(), freqs[order].tolist()]
    if sorted(int(band) for band in bands) != list(range(16)):
        raise SimulationError("the vco table lacks a band")

    # filter and forcing
    filt = {key: float(lf["_filter"][key]) for key in ("r1", "c1", "c2", "r3", "c3")}
    if not all(value > 0 for value in filt.values()):
        raise SimulationError(f"the filter fit holds a non-positive element: {filt}")
    if "_levels" not in lf:
        stand_ins.append("VSET levels from the printed lf_level figures")
    levels = levels_of(lf)
    if "_vset_ohms" in lf:
        source = float(lf["_vset_ohms"])
    else:
        source = float(lf["_filter"]["r_source"])
        stand_ins.append("VSET source resistance from _filter r_source")

    # converter currents
    unit = iref_ua * 1e-6 / 10
    if "_ipd_a" in bias:
        ipd = np.asarray(bias["_ipd_a"], dtype=float)
    else:
        ipd = unit * (np.arange(CODES) + 1)
        stand_ins.append("pd converter current nominal, IREF/10 a code")
    if "_ifd_a" in bias:
        ifd = np.asarray(bias["_ifd_a"], dtype=float)
    else:
        ifd = ipd * float(bias["bias_fd_ratio"])
        stand_ins.append("FD converter current from bias_fd_ratio at mid code")
    if "_up_dn_ratio" in pd:
        ratio = float(pd["_up_dn_ratio"])
    else:
        ratio = 1.0
        stand_ins.append("UP and DN currents equal")
    up, down = converter_split(ipd, ratio)

    # FD charge and sign
    if "_fd_ratio" in fd:
        fd_ratio = float(fd["_fd_ratio"])
    else:
        fd_ratio = float(fd["fd_lead_charge_fc"]) / float(fd["fd_expected_charge_fc"])
        stand_ins.append("FD charge ratio from the lead charge over its expected value")
    fd_current = ifd * fd_ratio

    # mirror settling
    if not pd.get("_mirror_settle_s"):
        raise SimulationError("the pd bench gave no mirror settling time")

    # converter output against VCP
    if "_converter" not in pd:
        raise SimulationError("the pd bench gave no DC sweep of its converters")
    converter = pd["_converter"]
    try:
        Converter(converter)
    except ValueError as error:
        raise SimulationError(str(error)) from None
    # the slowest code sets one time constant for every step, from its 1% settling time
    settle = max(float(value) for value in pd["_mirror_settle_s"].values())
    tau = settle / math.log(100)

    for name, values in (("pd", ipd), ("FD", ifd)):
        if values.shape != (CODES,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise SimulationError(f"the {name} converter currents are not 32 positive values")
    if not (source > 0 and tau > 0 and levels[0] < levels[1] < levels[2]):
        raise SimulationError(f"forcing or mirror figures out of order: {source}, {tau}, {levels}")

    case = {
        "corner": corner, "f_ref": f_ref, "bands": bands, "filter": filt,
        "vset_levels": levels, "vset_ohms": source,
        "icp_up_a": up.tolist(), "icp_dn_a": down.tolist(), "fd_a": fd_current.tolist(),
        "mirror_tau_s": tau, "converter": converter,
        "source": "fitted by esparl.fit from the pd, loop_filter, bias, fd and vco benches at "
                  f"{corner}" + (f"; stand-ins: {'; '.join(stand_ins)}" if stand_ins else ""),
    }
    return case, stand_ins


def fit(bench, workers=2):
    figures = run_blocks(bench, workers)
    case, stand_ins = case_from(bench.corner.name, figures, bench.corner.iref_ua)
    return case, stand_ins, figures


# figures of the fitted model

def table(case, band):
    volts, freqs = case["bands"][str(band)]
    return np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)


def lock_point(case, band, ratio):
    """Control voltage where the band runs at N times the reference."""
    volts, freqs = table(case, band)
    target = ratio * case["f_ref"]
    if not freqs.min() <= target <= freqs.max():
        raise SimulationError(f"band {band} does not reach {target / 1e9:.3f} GHz")
    order = np.argsort(freqs)
    return float(np.interp(target, freqs[order], volts[order]))


def loop_for(case, band, icp, ratio, vcp=None):
    """The continuous-time loop at one band and code, with the converters' current at vcp
    when it is given."""
    volts, freqs = table(case, band)
    up, down, fd = case["icp_up_a"][icp], case["icp_dn_a"][icp], case["fd_a"][icp]
    if vcp is not None:
        converter = Converter(case["converter"])
        up *= converter.sourcing(icp, vcp)
        down *= converter.sinking(icp, vcp)
        fd *= 0.5 * (converter.sourcing(icp, vcp) + converter.sinking(icp, vcp))
    current = 0.5 * (up + down)
    filt = Filter(**case["filter"])
    return Loop(volts, freqs, ratio, current, current, fd_ratio=fd / current, filt=filt)


def count(case, band, ratio, volts, cycles=TRIM_CYCLES):
    """DIVCLK rises over `cycles` reference cycles: DIVCLK runs at twice the feedback rate."""
    hertz = float(np.interp(volts, *table(case, band)))
    return 2 * cycles * hertz / (ratio * case["f_ref"])


def chord(case, band, ratio, side):
    mid = case["vset_levels"][1]
    level = case["vset_levels"][2 if side > 0 else 0]
    return abs(count(case, band, ratio, level) - count(case, band, ratio, mid))


def bandwidth_current(case, band, ratio, volts, target=BANDWIDTH_TARGET):
    """Converter current that puts the closed-loop -3 dB point of the model at target."""
    volts_table, freqs = table(case, band)
    filt = Filter(**case["filter"])
    low, high = 0.1e-6, 500e-6
    for _ in range(30):
        middle = math.sqrt(low * high)
        bandwidth = Loop(volts_table, freqs, ratio, middle, middle, filt=filt).margins(volts)[2]
        low, high = (middle, high) if bandwidth < target else (low, middle)
    return math.sqrt(low * high)


def trim_constant(case, iref_ua, target=BANDWIDTH_TARGET):
    """TRIM_K for ICP + 1 = round(TRIM_K / chord), from every N's lock band, with the
    band chosen the way the search does (mid count nearest the target)."""
    unit = iref_ua * 1e-6 / 10
    values = []
    for ratio in RATIOS.values():
        mid = case["vset_levels"][1]
        band = min(range(16), key=lambda b: abs(count(case, b, ratio, mid) - 2 * TRIM_CYCLES))
        volts = lock_point(case, band, ratio)
        side = 1 if volts > mid else -1
        current = bandwidth_current(case, band, ratio, volts, target)
        values.append(current / unit * chord(case, band, ratio, side))
    return float(np.mean(values)), values


# esparl_ctrl's trim on the model's counts

def rtl_trim_constant(path=CONTROLLER):
    """TRIM_K as esparl_ctrl is built with it."""
    found = TRIM_K.search(Path(path).read_text())
    if not found:
        raise SimulationError(f"no TRIM_K parameter in {path}")
    return int(found.group(1))


def trimmed_code(trim_k, chord):
    """ICP + 1 = round(TRIM_K / chord) with halves rounded up, within 0..31, as esparl_ctrl
    divides."""
    try:
        trim_k, chord = float(trim_k), float(chord)
    except (TypeError, ValueError):
        raise SimulationError(f"the trim constant {trim_k!r} or chord {chord!r} is not a number") from None
    if not (math.isfinite(trim_k) and trim_k > 0 and math.isfinite(chord) and chord > 0):
        raise SimulationError(f"the trim needs a positive constant and chord, not {trim_k} and {chord}")
    return min(max(math.floor(trim_k / chord + 0.5) - 1, 0), CODES - 1)


class MissingBand(SimulationError):
    """The trim needs a band that the case does not hold."""

    def __init__(self, band, reason):
        super().__init__(f"band {band} has not run: {reason}")
        self.band = band


def trim(case, ratio, trim_k):
    """Band, lock point, counts and ICP code as esparl_ctrl's search and trim set them from the
    case's counts. The search keeps the band whose count at VSET mid is nearest the target,
    and the trim moves it by one until the counts at mid and at the level on the target's side
    bracket the target. The counts fall as the band code rises, so the nearest band is known
    once its neighbour on the target's side has run too. The counts are the model's mean
    counts, so a start-up's own chord can differ from them by one count."""
    bands = {int(band) for band in case["bands"]}
    if not bands:
        raise SimulationError("the case holds no band to trim")
    low, mid, high = case["vset_levels"]
    band = min(sorted(bands), key=lambda b: abs(count(case, b, ratio, mid) - TRIM_TARGET))
    beyond = band + (1 if count(case, band, ratio, mid) > TRIM_TARGET else -1)
    if 0 <= beyond < vco_bench.BANDS and beyond not in bands:
        raise MissingBand(beyond, f"it may count nearer the target at VSET mid than band {band}")
    tried = []
    while True:
        tried.append(band)
        mid_count = count(case, band, ratio, mid)
        faster = mid_count > TRIM_TARGET
        side_count = count(case, band, ratio, low if faster else high)
        if (side_count <= TRIM_TARGET) if faster else (side_count >= TRIM_TARGET):
            break
        band += 1 if faster else -1
        if band in tried or not 0 <= band < vco_bench.BANDS:
            raise SimulationError(f"no band brackets the target at N = {ratio} (tried {tried}, then {band})")
        if band not in bands:
            raise MissingBand(band, f"band {tried[-1]} does not bracket the target")
    chord = abs(side_count - mid_count)
    return {"band": band, "vctrl": lock_point(case, band, ratio), "side": -1 if faster else 1,
            "mid_count": mid_count, "side_count": side_count, "chord": chord,
            "code": trimmed_code(trim_k, chord)}


def lock_case(table, lf, bias, up_dn_ratio, converter, f_ref=F_REF):
    """The part of the model case that a loop at one lock point reads: the bands that ran,
    the filter and its VSET levels, the DAC's measured currents split by the pd's UP/DN ratio
    and the converters' curves. The FD current is the DAC's own, without the fd bench's
    charge ratio."""
    bands = {}
    for band, (volts, freqs) in table.items():
        volts, freqs = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
        order = np.argsort(volts)
        bands[str(int(band))] = [volts[order].tolist(), freqs[order].tolist()]
    if not bands:
        raise SimulationError("the lock case has no band")
    ipd = np.asarray(bias["_ipd_a"], dtype=float)
    ifd = np.asarray(bias["_ifd_a"], dtype=float)
    for name, values in (("pd", ipd), ("FD", ifd)):
        if values.shape != (CODES,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise SimulationError(f"the {name} converter currents are not {CODES} positive values")
    ratio = float(up_dn_ratio)
    if not (math.isfinite(ratio) and ratio > 0):
        raise SimulationError(f"the pd's UP/DN ratio is {up_dn_ratio!r}")
    filt = {key: float(lf["_filter"][key]) for key in ("r1", "c1", "c2", "r3", "c3")}
    if not all(value > 0 for value in filt.values()):
        raise SimulationError(f"the filter holds a non-positive element: {filt}")
    levels = levels_of(lf)
    if not levels[0] < levels[1] < levels[2]:
        raise SimulationError(f"the VSET levels do not rise: {levels}")
    try:
        Converter(converter)
    except ValueError as error:
        raise SimulationError(str(error)) from None
    up, down = converter_split(ipd, ratio)
    return {"f_ref": f_ref, "bands": bands, "filter": filt, "vset_levels": levels,
            "icp_up_a": up.tolist(), "icp_dn_a": down.tolist(), "fd_a": ifd.tolist(),
            "converter": converter}
