"""The drawn loop filter's two upper poles from VCP to VCTRL, extracted against the schematic."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from esparl.measure import MeasureError
from esparl.spice import Bench, SimulationError, cpu_note, with_klu

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "analog" / "loop_filter.spice"
OSCILLATOR = ROOT / "build" / "merged" / "vco.spice"

# points a decade, start and stop (Hz)
SWEEP = (40, 1e3, 300e6)
FIT_BAND = (10e3, 300e6)
# VCTRL at half the supply (the VSET mid level) in band 3, where the chain duty run locks at tt;
# bands 0 and 15 give the same poles
LOCK_BAND = 3
# VCTRL's DC level through 10 MOhm: its pole with C1 and C2 sits near 0.5 kHz, under the fit,
# and a hot leakage of 1 nA moves the level by only 10 mV. Through 1 GOhm the ss run read the
# shift as +4.7%, against -5.5% through 10 MOhm, where the extraction leaks about 1.4 nA.
BIAS_OHMS = 10e6
BIAS_DRIFT = 0.02
FIT_TOLERANCE = 0.01


def circuit():
    """The filter with VSET = 0, a unit AC current into VCP and VCTRL's DC level held through
    BIAS_OHMS, and the oscillator enabled on VCTRL with the top level's wire loads."""
    bands = " ".join("vdd" if (LOCK_BAND >> bit) & 1 else "0" for bit in range(4))
    return "\n".join([
        "* the bench's supply, VSET pins, AC source and bias",
        "vdd vdd 0 {vdd}",
        "vset0 s0 0 0",
        "vset1 s1 0 0",
        "iac 0 cp dc 0 ac 1",
        f"rbias cp bias {BIAS_OHMS:g}",
        "vbias bias 0 {vdd/2}",
        "xlf cp c1 ct s0 s1 vdd 0 loop_filter",
        f"xvco ct vdd {bands} osc vdd 0 vco",
        "c_osc osc 0 5f",
        "cw_vctrl ct 0 6f",
    ])


def ac_deck(bench, name):
    """An AC deck whose real and imaginary parts of v(ct) go to a real rawfile, since the
    runner reads no complex rawfile: the AC plot's vectors are copied to a plot of their own."""
    raw = Path(bench.rundir) / f"{name}.raw"
    points, start, stop = SWEEP
    lines = bench.opening(name, circuit(), "") + [
        ".save v(ct)",
        f".options {' '.join(with_klu(''))}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "op",
        "echo vctrl_dc $&v(ct)",
        f"ac dec {points} {start:g} {stop:g}",
        "rusage all",
        "let f_hz = real(frequency)",
        "let h_re = real(v(ct))",
        "let h_im = imag(v(ct))",
        "setplot new",
        "let scale_hz = ac1.f_hz",
        "let f_hz = ac1.f_hz",
        "let h_re = ac1.h_re",
        "let h_im = ac1.h_im",
        "setscale scale_hz",
        f"write {raw} f_hz h_re h_im",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), raw


def transimpedance(bench, name):
    """Frequency and complex VCTRL/I(VCP), once VCTRL's DC level is checked."""
    text, raw = ac_deck(bench, name)
    waves = bench.execute(name, text, [raw], timeout=600)[0]
    level = dc_level((Path(bench.rundir) / f"{name}.log").read_text())
    if abs(level - bench.vdd / 2) > BIAS_DRIFT:
        raise MeasureError(f"{name}: VCTRL sits at {level:.4f} V, not within "
                           f"{BIAS_DRIFT * 1e3:.0f} mV of half the supply")
    return waves["f_hz"], waves["h_re"] + 1j * waves["h_im"]


def dc_level(log):
    """VCTRL's operating point from the run log's echo line."""
    found = re.findall(r"^vctrl_dc\s+([-+0-9.eE]+)\s*$", log, re.M)
    if len(found) != 1:
        raise MeasureError(f"the run log holds {len(found)} VCTRL operating points, not one")
    return float(found[0])


def with_oscillator(bench, filter_netlist, tag):
    """A bench on this corner whose netlist holds the given loop_filter netlist and the
    oscillator: the drawn one's merged extraction, unless the filter's netlist has one."""
    text = Path(filter_netlist).read_text().lower()
    lines = [f".include {filter_netlist}"]
    if ".subckt vco " not in text:
        if not OSCILLATOR.is_file():
            raise SimulationError(f"{OSCILLATOR} is missing; make merge writes it")
        lines.append(f".include {OSCILLATOR}")
    rundir = Path(bench.rundir) / tag
    rundir.mkdir(parents=True, exist_ok=True)
    combined = rundir / "cells.spice"
    combined.write_text("\n".join(lines) + "\n")
    return Bench(bench.header, combined, rundir, bench.corner, bench.seed)


def rational_fit(frequency, response, zeros, poles, iterations=20):
    """Numerator and denominator coefficients (highest power first, s in rad/s) of the
    rational function of the given orders, with a monic denominator, that best fits a
    sampled complex response, by Sanathanan-Koerner iteration on a scaled frequency."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or response.shape != frequency.shape:
        raise MeasureError("frequency and response differ in shape")
    if frequency.size < 2 * (zeros + poles + 1):
        raise MeasureError(f"{frequency.size} points cannot fix {zeros} zeros and {poles} poles")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError("the response holds a NaN or an infinity")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies must be positive and rising")
    if np.any(response == 0):
        raise MeasureError("the response is zero at some frequency")
    scale = 2 * np.pi * np.sqrt(frequency[0] * frequency[-1])
    s = 2j * np.pi * frequency / scale
    weight = np.ones_like(frequency)
    for _ in range(iterations):
        # H (s^n + a s^(n-1) + ... ) = b s^m + ..., linear in a and b
        columns = [response * s ** k for k in range(poles - 1, -1, -1)]
        columns += [-(s ** k) for k in range(zeros, -1, -1)]
        matrix = np.array(columns).T / weight[:, None]
        target = -response * s ** poles / weight
        stacked = np.vstack([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]),
                                       rcond=None)
        denominator = np.concatenate([[1.0], solution[:poles]])
        numerator = solution[poles:]
        updated = np.abs(np.polyval(denominator, s))
        if np.any(updated == 0):
            raise MeasureError("the fitted denominator vanishes on the sweep")
        weight = updated
    fitted = np.polyval(numerator, s) / np.polyval(denominator, s)
    error = np.sqrt(np.mean(np.abs(fitted / response - 1) ** 2))
    if not np.isfinite(error) or error > FIT_TOLERANCE:
        raise MeasureError(f"no fit of {zeros} zeros over {poles} poles within "
                           f"{FIT_TOLERANCE:.0%} (rms {error:.2%})")
    # back to s in rad/s
    numerator = numerator * scale ** -np.arange(zeros, -1, -1.0)
    denominator = denominator * scale ** -np.arange(poles, -1, -1.0)
    return numerator / denominator[0], denominator / denominator[0]


def pole_frequencies(frequency, response, zeros, poles):
    """The fitted poles' natural frequencies in Hz, lowest first."""
    _, denominator = rational_fit(frequency, response, zeros, poles)
    return np.sort(np.abs(np.roots(denominator))) / (2 * np.pi)


def upper_poles(frequency, response):
    """The filter's two upper poles in Hz from its transimpedance VCTRL/I(VCP): one zero over
    the integrator's pole and two more, fitted inside FIT_BAND."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or response.shape != frequency.shape:
        raise MeasureError("frequency and response differ in shape")
    inside = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    return pole_frequencies(frequency[inside], response[inside], 1, 3)[1:]


def shifts(schematic, extracted):
    """Each upper pole's shift, extracted against schematic, in percent."""
    schematic = np.asarray(schematic, dtype=float)
    extracted = np.asarray(extracted, dtype=float)
    if schematic.shape != (2,) or extracted.shape != (2,):
        raise MeasureError("two upper poles are needed from each netlist")
    if not (np.all(schematic > 0) and np.all(np.isfinite(extracted))):
        raise MeasureError("a pole is not a positive finite frequency")
    return (extracted / schematic - 1) * 100


def run(bench):
    benches = {"schematic": with_oscillator(bench, SCHEMATIC, "schematic"),
               "extracted": with_oscillator(bench, bench.netlist, "extracted")}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {tag: pool.submit(transimpedance, own, f"loop_filter_ac_{tag}")
                for tag, own in benches.items()}
        responses = {tag: job.result() for tag, job in jobs.items()}
    found = {tag: upper_poles(*response) for tag, response in responses.items()}
    moved = shifts(found["schematic"], found["extracted"])
    for tag, (low, high) in found.items():
        print(f"note: {tag} upper poles {low / 1e6:.3f} and {high / 1e6:.3f} MHz")
    print(f"note: oscillator on VCTRL at band {LOCK_BAND}, VCTRL at half the supply, from "
          f"{'the netlist' if '.subckt vco ' in Path(bench.netlist).read_text().lower() else OSCILLATOR}")
    for tag, own in benches.items():
        print(f"note: {tag} {cpu_note(own)}")
    return {
        "lf_pole_shift_pct": float(moved[np.argmax(np.abs(moved))]),
        "lf_pole_low_shift_pct": float(moved[0]),
        "lf_pole_high_shift_pct": float(moved[1]),
    }
