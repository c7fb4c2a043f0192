"""CLKOUT duty at 1.0 GHz under the kit's mismatch, over fixed seeds."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from esparl import measure
from esparl.blocks import duty_chain, pd_mismatch
from esparl.blocks.out_buffer import duty_over, even_window
from esparl.spice import Bench

COUNT = 8
FIRST_SEED = 1
WORKERS = 2
CYCLES = 8
STEP = 20e-12
ATTEMPTS = 5
CHAIN_CELLS = ("vco", "out_buffer", "div2", "div345")
# Smallest change (percentage points) that counts as a seed having moved the duty. A deck
# gives the same duty on every run, and the kit's draws move it by tenths of a point.
LEAST_MOVE = 1e-3


def device_lines(text):
    """Each subcircuit's element lines, continuation lines joined, by lower-case name."""
    cells, current = {}, None
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = cells.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current.append(line.strip())
    return cells


def expanded(path, depth=3):
    """A netlist's text with its .include lines replaced by the files they name."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"netlist {path} does not exist")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            if depth == 0:
                raise measure.MeasureError(f"{path}: includes nest too deep")
            named = Path(words[1].strip("'\""))
            lines.append(expanded(named if named.is_absolute() else path.parent / named, depth - 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def unscaled_devices(text, cells=CHAIN_CELLS):
    """Kit transistors in the named subcircuits whose m and mult differ. The kit divides each
    device's mismatch sigma by sqrt(l w mult), so a device written with m alone would draw
    the sigma of one finger."""
    found = device_lines(text)
    missing = [cell for cell in cells if cell.lower() not in found]
    if missing:
        raise measure.MeasureError(f"the netlist defines no {', '.join(missing)}")
    wrong = []
    for cell in cells:
        for line in found[cell.lower()]:
            if not re.search(r"sky130_fd_pr__[np]fet", line, re.I):
                continue
            values = dict(re.findall(r"\b(m|mult)\s*=\s*([^\s]+)", line, re.I))
            values = {key.lower(): value for key, value in values.items()}
            try:
                m, mult = (float(values.get(key, 1)) for key in ("m", "mult"))
            except ValueError:
                raise measure.MeasureError(f"{cell}: unreadable m or mult in '{line}'") from None
            if m != mult:
                wrong.append(f"{cell}: {line}")
    return wrong


def kvco_slope(points, target=duty_chain.TARGET_HZ):
    """Frequency gain (Hz per fraction of VDDA) of the two points nearest the target."""
    points = sorted(set(points))
    if len(points) < 2:
        raise measure.MeasureError("two control levels are needed for a slope")
    nearest = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    (v1, f1), (v2, f2) = sorted(nearest)
    if not (np.isfinite(f1) and np.isfinite(f2)) or f2 <= f1:
        raise measure.MeasureError(f"frequency does not rise with VCTRL ({f1:.4g} Hz at {v1:.3f}, "
                                   f"{f2:.4g} Hz at {v2:.3f})")
    return (f2 - f1) / (v2 - v1)


def hold_target(probe, band, fraction, slope, target=duty_chain.TARGET_HZ,
                tolerance=duty_chain.TOLERANCE, limits=duty_chain.VCTRL_LIMITS,
                bands=duty_chain.BANDS, attempts=ATTEMPTS):
    """Retune until probe(band, fraction), which returns (frequency, anything), lands within
    tolerance of the target. The first step uses the given slope, later ones the band's own
    secant. When the control level is held at a limit the band moves by one towards the
    target, as the trim would choose it. Returns band, fraction, frequency, what the probe
    gave and the number of runs."""
    tried = {}
    for attempt in range(attempts):
        freq, result = probe(band, fraction)
        if not np.isfinite(freq) or freq <= 0:
            raise measure.MeasureError(f"band {band} at {fraction:.4f} of VDDA gave no frequency ({freq})")
        own = tried.setdefault(band, [])
        own.append((fraction, freq))
        if abs(freq / target - 1) <= tolerance:
            return band, fraction, freq, result, attempt + 1
        if len(own) >= 2:
            following = duty_chain.solve_vctrl(own, target, limits)
        else:
            following = float(np.clip(fraction + (target - freq) / slope, *limits))
        if any(abs(following - level) < 1e-9 for level, _ in own):
            band += 1 if freq > target else -1
            if not 0 <= band < bands:
                raise measure.MeasureError(f"no band reaches {target / 1e9:.3f} GHz inside "
                                           f"{limits[0]:.2f} to {limits[1]:.2f} of VDDA")
            following = duty_chain.VCTRL_MID
        fraction = following
    raise measure.MeasureError(f"{attempts} runs did not bring the chain within "
                               f"{tolerance:.0%} of {target / 1e9:.3f} GHz (last {freq / 1e9:.4f} GHz)")


def require_moved(nominal, duties, least=LEAST_MOVE):
    """Refuse seeds that leave the duty where the deck without mismatch puts it, or that
    all give one value: either means the draws never reached the devices."""
    duties = np.asarray(duties, dtype=float)
    if duties.ndim != 1 or duties.size < 2 or not np.all(np.isfinite(duties)) or not np.isfinite(nominal):
        raise measure.MeasureError("two or more finite duties and a finite nominal one are needed")
    moved = float(np.max(np.abs(duties - nominal)))
    apart = float(np.max(duties) - np.min(duties))
    if moved < least or apart < least:
        raise measure.MeasureError(f"mismatch did not move the duty (largest change {moved:.2g}, "
                                   f"spread {apart:.2g} points)")
    return moved, apart


def chain_run(bench, name, band, fraction, seed):
    """CLKOUT and OUT duty (%) and the ring frequency of one run; seed None leaves mismatch off."""
    extra, preamble = ("", "") if seed is None else (pd_mismatch.MISMATCH_ON,
                                                     pd_mismatch.seed_preamble(seed))
    waves = duty_chain.simulate(bench, name, band, fraction * bench.vdd, CYCLES, STEP,
                                extra=extra, preamble=preamble)
    time, out = waves["time"], waves["v(vco)"]
    level = bench.vdd / 2
    start, _ = even_window(time, out, level, duty_chain.START)
    return (measure.frequency(time, out, level, after=start),
            {"clkout": duty_over(time, waves["v(clkout)"], level, duty_chain.START) * 100,
             "out": duty_over(time, out, level, duty_chain.START) * 100})


def at_target(bench, label, seed, band, fraction, slope):
    """One seed's runs in its own folder, retuned to the target."""
    folder = Bench(bench.header, bench.netlist, Path(bench.rundir) / label, bench.corner)

    def probe(code, level):
        name = f"{label}_b{code:02d}_v{round(level * 10000):04d}"
        return chain_run(folder, name, code, level, seed)

    band, fraction, freq, duty, runs = hold_target(probe, band, fraction, slope)
    return {"band": band, "fraction": fraction, "freq": freq, "runs": runs,
            "cpu": sum(folder.cpu_seconds.values()), **duty}


def run(bench, count=COUNT, first_seed=FIRST_SEED, workers=WORKERS, **given):
    if count < 3:
        raise ValueError("the mismatch loop needs at least three seeds")
    wrong = unscaled_devices(expanded(bench.netlist))
    if wrong:
        raise measure.MeasureError("devices with m but no equal mult: " + "; ".join(wrong[:5]))

    # nominal operating point
    search = Bench(bench.header, bench.netlist, Path(bench.rundir) / "search", bench.corner)
    band, points = duty_chain.tune(search)
    slope = kvco_slope(points)
    nominal = at_target(bench, "nominal", None, band, duty_chain.solve_vctrl(points), slope)

    # seeds, each retuned from the nominal point
    seeds = list(range(first_seed, first_seed + count))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        drawn = list(pool.map(lambda seed: at_target(bench, f"seed{seed}", seed, nominal["band"],
                                                     nominal["fraction"], slope), seeds))

    duties = [item["clkout"] for item in drawn]
    moved, apart = require_moved(nominal["clkout"], duties)
    sigma = pd_mismatch.spread(duties)
    search_cpu = sum(search.cpu_seconds.values())
    total_cpu = search_cpu + nominal["cpu"] + sum(item["cpu"] for item in drawn)
    vdd = bench.vdd
    print(f"note: {count} seeds ({seeds[0]} to {seeds[-1]}), CLKOUT duty mean {np.mean(duties):.3f}%, "
          f"sigma {sigma:.3f} points; without mismatch {nominal['clkout']:.3f}% "
          f"(OUT {nominal['out']:.3f}%) in band {nominal['band']} at VCTRL "
          f"{nominal['fraction'] * vdd:.4f} V, {nominal['freq'] / 1e9:.4f} GHz")
    print(f"note: the seeds move CLKOUT by up to {moved:.3f} points from the run without "
          f"mismatch and spread over {apart:.3f} points")
    for seed, item in zip(seeds, drawn):
        print(f"note: seed {seed}: CLKOUT {item['clkout']:.3f}%, OUT {item['out']:.3f}%, "
              f"band {item['band']}, VCTRL {item['fraction'] * vdd:.4f} V, "
              f"{item['freq'] / 1e9:.4f} GHz after {item['runs']} run(s)")
    print(f"note: ngspice CPU search {search_cpu:.0f} s, without mismatch {nominal['cpu']:.0f} s, "
          f"seeds {sum(item['cpu'] for item in drawn):.0f} s, total {total_cpu:.0f} s")
    return {
        "duty_pct": duties,
        "_nominal": nominal,
        "_seeds": dict(zip(seeds, drawn)),
        "_sigma_pct": sigma,
        "_cpu_s": total_cpu,
    }
