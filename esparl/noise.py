"""Phase noise arithmetic: impulse sensitivity from charge kicks, noise shaping by the loop,
and integrated jitter."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    pass


def _finite(name, values, positive=False):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} is empty or holds a NaN or an infinity")
    if positive and np.any(values <= 0):
        raise NoiseError(f"{name} holds a value that is not positive")
    return values


# integrated jitter

def rms_jitter(frequency, ssb, low, high, carrier):
    """RMS jitter (s) from SSB phase noise L(f) (linear, 1/Hz) between two offsets: the phase
    variance is twice the integral of L, and one radian of the carrier is 1/(2 pi f0) s."""
    frequency = _finite("the offset grid", frequency, positive=True)
    ssb = _finite("the phase noise", ssb)
    if frequency.shape != ssb.shape or frequency.ndim != 1:
        raise NoiseError("offsets and phase noise differ in shape")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("offsets must rise")
    if np.any(ssb < 0):
        raise NoiseError("phase noise holds a negative density")
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-12):
        raise NoiseError(f"the grid {frequency[0]:.3g}..{frequency[-1]:.3g} Hz does not "
                         f"cover {low:.3g}..{high:.3g} Hz")
    if not carrier > 0:
        raise NoiseError("the carrier frequency must be positive")

    # trapezoids in log frequency on the grid cut to the band
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    log_f = np.log(frequency)
    log_l = np.log(np.maximum(ssb, 1e-300))
    values = np.exp(np.interp(np.log(grid), log_f, log_l))
    variance = 2 * np.trapezoid(values * grid, np.log(grid))
    return math.sqrt(variance) / (2 * math.pi * carrier)


def dbc(ssb):
    return 10 * np.log10(np.maximum(np.asarray(ssb, dtype=float), 1e-300))


# impulse sensitivity

def kick_response(reference, kicked, kicks, period, settle, guard, rises=None):
    """Phase of each kick in the cycle and the phase step it gave (rad, an advance positive).

    reference and kicked are the ring node's crossing times of one direction (or both) in
    the unkicked and kicked runs, index for index; kicks are the kick times, and rises the
    unkicked rising edges that phase 0 sits on (reference when not given). The delay of
    the kicked run is read as the mean over the edges from `settle` after a kick to `guard`
    before the next, and each kick's step is the change of that delay. A kick's phase is
    its time against the previous rising edge of the unkicked run, moved by the delay that
    the kicked ring has already taken."""
    reference = _finite("the unkicked edges", reference)
    kicked = _finite("the kicked edges", kicked)
    kicks = _finite("the kick times", kicks)
    if np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must rise")
    count = min(reference.size, kicked.size)
    if count < 4 or abs(reference.size - kicked.size) > 2:
        raise NoiseError(f"the runs hold {reference.size} and {kicked.size} edges: "
                         "the kicked ring lost or gained a cycle")
    reference, kicked = reference[:count], kicked[:count]
    rises = reference if rises is None else _finite("the rising edges", rises)
    if not period > 0 or not 0 < settle < guard + settle < np.min(np.diff(kicks), initial=np.inf):
        raise NoiseError("the kick spacing leaves no settled edges between kicks")
    delays = kicked - reference
    if np.max(np.abs(delays)) > 0.25 * period:
        raise NoiseError("the kicked edges moved by over a quarter period")

    def window_delay(start, stop):
        chosen = (reference >= start) & (reference <= stop)
        if np.count_nonzero(chosen) < 2:
            raise NoiseError(f"fewer than two edges between {start:.4g} and {stop:.4g} s")
        return float(np.mean(delays[chosen]))

    bounds = list(kicks) + [reference[-1] + guard + 1e-15]
    before = window_delay(reference[0], kicks[0] - guard)
    phases, steps = [], []
    for index, kick in enumerate(kicks):
        after = window_delay(kick + settle, bounds[index + 1] - guard)
        earlier = rises[rises <= kick - before]
        if earlier.size == 0:
            raise NoiseError("a kick comes before the first edge")
        phases.append(((kick - before - earlier[-1]) / period) % 1.0)
        steps.append(-2 * math.pi * (after - before) / period)
        before = after
    return np.array(phases), np.array(steps)


def periodic_resample(phases, values, grid):
    """Linear interpolation of samples of a function of period 1 onto grid."""
    phases = _finite("the phases", phases) % 1.0
    values = _finite("the samples", values)
    if phases.shape != values.shape or phases.size < 3:
        raise NoiseError("a periodic function needs three or more samples, one value a phase")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise NoiseError("two samples share one phase")
    return np.interp(np.asarray(grid, dtype=float) % 1.0, phases, values, period=1.0)


def isf_moments(phases, values, points=720):
    """RMS and mean of a periodic function over its period, from unevenly spaced samples."""
    grid = (np.arange(points) + 0.5) / points
    curve = periodic_resample(phases, values, grid)
    return float(np.sqrt(np.mean(curve ** 2))), float(np.mean(curve))


def ring_phase_noise(frequency, isf, white, flicker, stages=3):
    """SSB phase noise (1/Hz) of a ring from its impulse sensitivity and cyclostationary
    device noise.

    isf: (phases, rad/C) at one node. white: (phases, A^2/Hz) of the white short-circuit
    noise into that node. flicker: {device: (phases, densities)} with densities an array of
    shape (phases, frequencies) in A^2/Hz, one row a phase. The white part goes through the
    mean square of the ISF times the noise at each phase, the flicker of each device through
    the mean of the ISF times its noise amplitude. Every stage is taken to see the same
    functions, shifted in phase, so the sum is `stages` times the node's."""
    frequency = _finite("the offsets", frequency, positive=True)
    grid = (np.arange(720) + 0.5) / 720
    h = periodic_resample(*isf, grid)
    white_phases, white_values = white
    if np.any(np.asarray(white_values) < 0):
        raise NoiseError("white noise holds a negative density")
    white_mean = float(np.mean(h ** 2 * periodic_resample(white_phases, white_values, grid)))
    phase_rate = np.full(frequency.shape, white_mean)
    for device, (phases, densities) in flicker.items():
        densities = _finite(f"the flicker of {device}", densities)
        if densities.shape != (len(phases), frequency.size):
            raise NoiseError(f"the flicker of {device} needs one row a phase, one column an offset")
        if np.any(densities < 0):
            raise NoiseError(f"the flicker of {device} holds a negative density")
        amplitude = np.array([periodic_resample(phases, np.sqrt(densities[:, column]), grid)
                              for column in range(frequency.size)])
        phase_rate += np.mean(h[None, :] * amplitude, axis=1) ** 2
    return stages * phase_rate / (2 * (2 * math.pi * frequency) ** 2)


def gate_sensitivities(volt_steps, hertz_steps):
    """Hz/V of the ring's rate to each mirror gate, from runs that each moved the gates by
    volt_steps[run] (one column a gate) and the rate by hertz_steps[run]."""
    volt_steps = _finite("the gate steps", volt_steps)
    hertz_steps = _finite("the rate steps", hertz_steps)
    if volt_steps.ndim != 2 or volt_steps.shape[0] != volt_steps.shape[1] \
            or hertz_steps.shape != (volt_steps.shape[0],):
        raise NoiseError("one run a gate, each with a step of every gate and of the rate")
    if abs(np.linalg.det(volt_steps)) < 1e-6 * np.prod(np.max(np.abs(volt_steps), axis=0)):
        raise NoiseError("the runs do not move the gates independently")
    return np.linalg.solve(volt_steps, hertz_steps)


def gated_density(total, flicker, duty):
    """Mean density of a current noise that reaches its node only for a share `duty` of each
    reference period. White noise folds from every harmonic of the gate, so its mean is duty
    times the noise when on. Flicker is far slower than the gate and passes only through the
    gate's mean, so it keeps duty squared."""
    total = _finite("the total density", total)
    flicker = _finite("the flicker density", flicker)
    if total.shape != flicker.shape or np.any(flicker < 0) or np.any(total < 0):
        raise NoiseError("the densities differ in shape or hold a negative value")
    if not 0 < duty <= 1:
        raise NoiseError(f"a duty of {duty} is not a share of the period")
    white = np.maximum(total - flicker, 0.0)
    return duty * white + duty ** 2 * np.minimum(flicker, total)


def frequency_noise_ssb(frequency, hertz_density):
    """SSB phase noise (1/Hz) of a frequency noise density (Hz^2/Hz, one-sided)."""
    frequency = _finite("the offsets", frequency, positive=True)
    return np.asarray(hertz_density, dtype=float) / (2 * frequency ** 2)


def edge_jitter_ssb(frequency, sigma, rate, carrier, transfer):
    """SSB phase noise at the output (1/Hz) of white timing jitter sigma (s rms an edge) on edges
    that come at `rate`, through a transfer normalised to 1 in band (the closed loop's G/(1+G)
    for the detector's edges, 1 for CLKOUT's). One-sided timing density is 2 sigma^2 / rate."""
    frequency = _finite("the offsets", frequency, positive=True)
    if not (sigma >= 0 and rate > 0 and carrier > 0):
        raise NoiseError("edge jitter needs a jitter, a rate and a carrier")
    timing = 2 * sigma ** 2 / rate
    return (2 * math.pi * carrier) ** 2 * timing * np.abs(transfer) ** 2 / 2


# loop shaping

def node_transfer(filt, frequency, injection):
    """VCTRL per unit of a current injection vector (A into VCP, C1, VCTRL) in the filter."""
    a, _ = filt.matrices()
    capacitance = np.array([filt.c2, filt.c1, filt.c3])
    drive = np.asarray(injection, dtype=float) / capacitance
    s = 2j * np.pi * np.atleast_1d(frequency).astype(float)
    system = s[:, None, None] * np.eye(3) - a
    return np.linalg.solve(system, np.broadcast_to(drive, (s.size, 3))[..., None])[:, 2, 0]


def resistor_transfers(filt, frequency):
    """VCTRL per volt of noise in series with R1 and with R3 (Norton currents into the nodes
    at each end)."""
    r1 = node_transfer(filt, frequency, [1 / filt.r1, -1 / filt.r1, 0.0])
    r3 = node_transfer(filt, frequency, [-1 / filt.r3, 0.0, 1 / filt.r3])
    return r1, r3


def thermal_density(resistance, kelvin):
    if not (resistance > 0 and kelvin > 0):
        raise NoiseError("thermal noise needs a positive resistance and temperature")
    return 4 * BOLTZMANN * kelvin * resistance


def loop_shapes(loop, frequency, vctrl):
    """The transfers that shape each source: 1/(1+G) for the oscillator, G/(1+G) for edges at
    the detector, and output phase per volt at VCTRL, from the model's open loop G."""
    gain = loop.open_loop(frequency, vctrl)
    kvco = loop.kvco(vctrl)
    if not (np.isfinite(kvco) and kvco > 0):
        raise NoiseError(f"the tuning curve gives no positive gain at {vctrl:.3f} V")
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    sensitivity = 1 / (1 + gain)
    return {
        "oscillator": sensitivity,
        "reference": gain / (1 + gain),
        "vctrl": 2 * np.pi * kvco / s * sensitivity,
        "converter": loop.filt.impedance(frequency) * 2 * np.pi * kvco / s * sensitivity,
    }


# mirror split by device

def jitter_split(frequency, parts, total, shape, low, high, carrier):
    """Each part's jitter (s) and share of the total's variance, white and flicker apart.

    parts: {name: (white, flicker)} frequency noise densities (Hz^2/Hz) on the offsets, and
    total the whole density that they make up. Each goes through the same shaping |H|^2 and
    band as the total, and variances add, so the shares of parts that make up the total sum
    to one. Returns ({name: {"white": s, "flicker": s, "total": s, "white_share": ...,
    "flicker_share": ..., "share": ...}}, total jitter in s)."""
    frequency = _finite("the offsets", frequency, positive=True)
    shape = _finite("the shaping", shape)
    if shape.shape != frequency.shape:
        raise NoiseError("the shaping and the offsets differ in shape")

    def variance(density):
        density = _finite("a frequency noise density", density)
        if density.shape != frequency.shape:
            raise NoiseError("a density and the offsets differ in shape")
        if np.any(density < 0):
            raise NoiseError("a frequency noise density is negative")
        return rms_jitter(frequency, frequency_noise_ssb(frequency, density) * shape,
                          low, high, carrier) ** 2

    if not np.any(np.asarray(total, dtype=float) > 0):
        raise NoiseError("the total frequency noise is zero over the band")
    whole = variance(total)
    split = {}
    for name, (white, flicker) in parts.items():
        white_var, flicker_var = variance(white), variance(flicker)
        split[name] = {"white": math.sqrt(white_var), "flicker": math.sqrt(flicker_var),
                       "total": math.sqrt(white_var + flicker_var),
                       "white_share": white_var / whole, "flicker_share": flicker_var / whole,
                       "share": (white_var + flicker_var) / whole}
    return split, math.sqrt(whole)


def gain_departure(through, kvco, bound):
    """Relative departure of the VCTRL gain that the gate gains give from the band table's
    Kvco; a NoiseError where it is larger than bound."""
    if not (np.isfinite(through) and np.isfinite(kvco) and kvco > 0 and bound > 0):
        raise NoiseError(f"no gain check from a VCTRL gain of {through} Hz/V against {kvco} Hz/V")
    departure = through / kvco - 1
    if abs(departure) > bound:
        raise NoiseError(f"the gate gains give VCTRL {through / 1e6:.0f} MHz/V through the mirror, "
                         f"{100 * departure:+.1f}% from the band table's {kvco / 1e6:.0f} MHz/V "
                         f"(bound {100 * bound:g}%): the gate steps do not read the gains")
    return departure


# frequency modulation

def tone(times, values, frequency):
    """Complex amplitude A of one tone in samples, values ~ a + b t + Re(A exp(j 2 pi f t)),
    fitted by least squares with the offset and a drift."""
    times = _finite("the sample times", times)
    values = _finite("the samples", values)
    if times.shape != values.shape or times.ndim != 1:
        raise NoiseError("sample times and samples differ in shape")
    if np.any(np.diff(times) <= 0):
        raise NoiseError("sample times must rise")
    if not frequency > 0 or times.size < 16 or (times[-1] - times[0]) * frequency < 1:
        raise NoiseError("a tone needs 16 samples or more over one whole period or more")
    omega = 2 * math.pi * frequency
    centred = times - times.mean()
    basis = np.column_stack([np.ones(times.size), centred, np.cos(omega * times), np.sin(omega * times)])
    fit, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(fit[2], -fit[3])


def cycle_rates(rises):
    """Instantaneous frequency from rising edges: one over each period, at its middle."""
    rises = _finite("the rising edges", rises)
    if rises.size < 3 or np.any(np.diff(rises) <= 0):
        raise NoiseError("rates need three or more rising edges in order")
    return (rises[1:] + rises[:-1]) / 2, 1 / np.diff(rises)


def cycle_means(time, values, rises):
    """Mean of a waveform over each period between rising edges."""
    time = _finite("the time axis", time)
    values = _finite("the waveform", values)
    rises = _finite("the rising edges", rises)
    if time.shape != values.shape or np.any(np.diff(time) < 0):
        raise NoiseError("a waveform needs one value a time point, in time order")
    if rises[0] < time[0] or rises[-1] > time[-1]:
        raise NoiseError("the rising edges lie outside the waveform")
    # running integral, read at the edges
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    at_edges = np.interp(rises, time, area)
    return np.diff(at_edges) / np.diff(rises)


def fm_gain(rises, time, gate, frequency, floor=1e-5):
    """The ring's frequency modulation per volt of a gate's swing at one frequency (Hz/V,
    complex), from the ring's rising edges and the gate's waveform; also both amplitudes.
    A gate that swings by less than floor (V) gives no gain."""
    middles, rates = cycle_rates(rises)
    means = cycle_means(time, gate, rises)
    rate_tone = tone(middles, rates, frequency)
    gate_tone = tone(middles, means, frequency)
    if not abs(gate_tone) > floor:
        raise NoiseError(f"the gate swings by {abs(gate_tone) * 1e6:.3g} uV at the modulation "
                         f"frequency, under {floor * 1e6:g} uV")
    return rate_tone / gate_tone, rate_tone, gate_tone


def tone_sensitivities(gate_tones, rate_tones):
    """Complex Hz/V of the rate to each gate from runs that each moved every gate (one row a
    run, one column a gate) and the rate, all as tones at one frequency."""
    gates = np.asarray(gate_tones, dtype=complex)
    rates = np.asarray(rate_tones, dtype=complex)
    if gates.ndim != 2 or gates.shape[0] != gates.shape[1] or rates.shape != (gates.shape[0],) \
            or not (np.all(np.isfinite(gates)) and np.all(np.isfinite(rates))):
        raise NoiseError("one run a gate, each with a tone of every gate and of the rate")
    if abs(np.linalg.det(gates)) < 1e-6 * np.prod(np.max(np.abs(gates), axis=0)):
        raise NoiseError("the runs do not move the gates independently")
    return np.linalg.solve(gates, rates)
