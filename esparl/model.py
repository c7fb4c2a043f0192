"""Sampled model of the Esparl loop.

The loop is stepped in short intervals that are cut at every detector edge, so the
converter currents are piecewise constant and the filter update over each interval is
exact (matrix exponential of the RC network). The oscillator's phase follows the
measured tuning curve of one band, and the divider chain is its phase divided by N.
Edges use the same conventions as the circuit: I rises at whole feedback cycles, Q a
quarter later, I falls at the half; REF is late when it rises after I falls.
"""

import bisect
from dataclasses import dataclass, field

import numpy as np

T_REF = 20e-9


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series (small matrices)."""
    norm = np.linalg.norm(matrix, ord=np.inf)
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = matrix / (2 ** squarings)
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


@dataclass
class Filter:
    r1: float = 20e3
    c1: float = 32e-12
    c2: float = 0.9e-12
    r3: float = 18e3
    c3: float = 0.2e-12

    def matrices(self):
        """dx/dt = A x + B u with x = (VCP, VC1, VCTRL) and u = (phase current, FD current)."""
        g1, g3 = 1 / self.r1, 1 / self.r3
        a = np.array([
            [-(g1 + g3) / self.c2, g1 / self.c2, g3 / self.c2],
            [g1 / self.c1, -g1 / self.c1, 0.0],
            [g3 / self.c3, 0.0, -g3 / self.c3],
        ])
        b = np.array([[1 / self.c2, 0.0], [0.0, 1 / self.c1], [0.0, 0.0]])
        return a, b

    def impedance(self, frequency, node=0):
        """Transimpedance to VCTRL from the phase converter's current (node 0, into VCP) or
        from the FD converter's (node 1, into C1)."""
        a, b = self.matrices()
        s = 2j * np.pi * np.atleast_1d(frequency).astype(float)
        system = s[:, None, None] * np.eye(3) - a
        drive = np.broadcast_to(b[:, node], (s.size, 3))[..., None]
        return np.linalg.solve(system, drive)[:, 2, 0]


class Step:
    """Exact zero-order-hold update of the filter for one interval length, cached."""

    def __init__(self, filt):
        self.a, self.b = filt.matrices()
        self.cache = {}

    def __call__(self, state, currents, length):
        key = round(length * 1e15)
        if key not in self.cache:
            block = np.zeros((5, 5))
            block[:3, :3] = self.a
            block[:3, 3:] = self.b
            full = expm(block * length)
            self.cache[key] = (full[:3, :3], full[:3, 3:])
        ad, bd = self.cache[key]
        return ad @ state + bd @ currents


@dataclass
class Loop:
    vctrl: np.ndarray           # tuning curve: control volts
    frequency: np.ndarray       # tuning curve: oscillator Hz
    ratio: int = 20
    icp_up: float = 20e-6
    icp_dn: float = 20e-6
    fd_ratio: float = 2.0
    filt: Filter = field(default_factory=Filter)

    def f(self, volts):
        return float(np.interp(volts, self.vctrl, self.frequency,
                               left=np.nan, right=np.nan))

    def kvco(self, volts, span=0.02):
        return (self.f(volts + span) - self.f(volts - span)) / (2 * span)

    def chord(self, low, high):
        """Mean gain of the tuning curve between two control voltages (Hz/V)."""
        try:
            low, high = float(low), float(high)
        except (TypeError, ValueError):
            raise ValueError(f"the chord's ends {low!r} and {high!r} are not numbers") from None
        if not (np.isfinite(low) and np.isfinite(high) and high > low):
            raise ValueError(f"the chord needs a lower end below its upper end, not {low} and {high}")
        value = (self.f(high) - self.f(low)) / (high - low)
        if not np.isfinite(value):
            raise ValueError(f"{low:.4f} to {high:.4f} V leaves the tuning curve")
        return value

    def open_loop(self, frequency, volts, frequency_detector=False):
        """Continuous-time open-loop gain with half a reference period of sampling delay.
        With the frequency detector on, its converter adds fd_ratio times Icp into C1."""
        frequency = np.atleast_1d(frequency).astype(float)
        s = 2j * np.pi * frequency
        impedance = self.filt.impedance(frequency)
        if frequency_detector:
            impedance = impedance + self.fd_ratio * self.filt.impedance(frequency, node=1)
        gain = self.icp_up / (2 * np.pi) * impedance * 2 * np.pi * self.kvco(volts) / (s * self.ratio)
        return gain * np.exp(-s * T_REF / 2)

    def margins(self, volts, frequency_detector=False):
        """Crossover (Hz), phase margin (degrees) and closed-loop -3 dB bandwidth (Hz)."""
        grid = np.logspace(4, 8, 4000)
        gain = self.open_loop(grid, volts, frequency_detector)
        magnitude = np.abs(gain)
        below = np.nonzero(magnitude < 1)[0]
        if below.size == 0 or below[0] == 0:
            raise ValueError("the open-loop gain has no unity crossing between 10 kHz and 100 MHz")
        index = below[0]
        crossover = np.interp(1, magnitude[[index, index - 1]], grid[[index, index - 1]])

        # The phase is unwrapped from 10 kHz, where a type-II loop sits near -180 degrees;
        # a wrapped angle would read a phase just past -180 as a margin near 360.
        phase = np.degrees(np.unwrap(np.angle(gain)))
        phase -= 360 * np.round((phase[0] + 180) / 360)
        near = np.interp(np.log(crossover), np.log(grid[[index - 1, index]]), phase[[index - 1, index]])
        exact = np.degrees(np.angle(self.open_loop(crossover, volts, frequency_detector)[0]))
        margin = 180 + exact + 360 * np.round((near - exact) / 360)

        closed = np.abs(gain / (1 + gain))
        low = np.nonzero(closed < 1 / np.sqrt(2))[0]
        low = low[grid[low] > crossover / 10]
        if low.size == 0:
            raise ValueError("the closed loop has no -3 dB point below 100 MHz")
        bandwidth = grid[low[0]]
        return crossover, margin, bandwidth

    def simulate(self, volts, ref_late, cycles, step=100e-12, loop_enable=0.0):
        """Run from a preset control voltage with REF late by ref_late seconds after
        I's falling edge. Returns per-cycle REF times, phase errors (REF minus nearest
        I fall) and VCTRL at each REF edge, plus the FD's net charge per cycle."""
        update = Step(self.filt)
        state = np.array([volts, volts, volts], dtype=float)
        # feedback phase u in divider cycles; I falls at u = k + 0.5
        f0 = self.f(volts)
        if not np.isfinite(f0):
            raise ValueError(f"{volts} V is outside the tuning curve")
        u = 0.0
        t = 0.0
        first_fall = 0.5 * self.ratio / f0
        ref_times = first_fall + ref_late + T_REF * np.arange(cycles + 1)
        ref_index = 0
        refl = False
        phok = 1
        pfd_up = pfd_dn = False
        i_falls, errors, vctrls, fd_charge = [], [], [], []
        charge_fd = 0.0
        end = ref_times[-1]

        def level(value, offset):
            return (value - offset) % 1.0 < 0.5

        while t < end:
            v_now = state[2]
            f_now = self.f(v_now)
            if not np.isfinite(f_now):
                raise ValueError(f"VCTRL left the tuning curve ({v_now:.3f} V)")
            rate = f_now / self.ratio
            # next quarter-cycle boundary of the feedback phase
            next_quarter = (np.floor(u * 4 + 1e-9) + 1) / 4
            t_quarter = t + (next_quarter - u) / rate
            t_ref = ref_times[ref_index] if ref_index < ref_times.size else np.inf
            t_next = min(t + step, t_quarter, t_ref, end)
            length = t_next - t

            # detector currents over the interval
            i_level = level(u + 1e-12, 0.0)
            q_level = level(u + 1e-12, 0.25)
            up = i_level and q_level
            dn = q_level and not refl
            active = t >= loop_enable
            i_pd = (self.icp_up * up - self.icp_dn * dn) if active else 0.0
            i_fd = 0.0
            if active and not phok:
                i_fd = self.fd_ratio * self.icp_up * (pfd_up - pfd_dn)
            charge_fd += i_fd * length

            if length > 0:
                new_state = update(state, np.array([i_pd, i_fd]), length)
                f_next = self.f(new_state[2])
                u += length * 0.5 * (f_now + (f_next if np.isfinite(f_next) else f_now)) / self.ratio
                state = new_state
            t = t_next

            # edges at t
            if abs(t - t_quarter) < 1e-15 or t == t_quarter:
                u = next_quarter
                quarter = int(round(u * 4)) % 4
                if quarter == 2:          # I falls, IB rises
                    i_falls.append(t)
                    pfd_dn = True
                elif quarter == 3:        # Q falls
                    refl = False
            if t == t_ref:
                refl = True
                phok = int(level(u + 1e-12, 0.25))
                pfd_up = True
                ref_index += 1
                vctrls.append(state[2])
                fd_charge.append(charge_fd)
                charge_fd = 0.0
            if pfd_up and pfd_dn:
                pfd_up = pfd_dn = False

        i_falls = np.array(i_falls)
        kept = []
        for index, t_ref in enumerate(ref_times[:len(vctrls)]):
            if i_falls.size == 0:
                break
            # the run ends on a REF edge, whose I fall may lie past the end
            if t_ref > i_falls[-1] + T_REF / 2:
                break
            nearest = i_falls[np.argmin(np.abs(i_falls - t_ref))]
            errors.append(t_ref - nearest)
            kept.append(index)
        count = len(kept)
        return {
            "ref_times": ref_times[:count],
            "phase_error": np.array(errors),
            "vctrl": np.array(vctrls[:count]),
            "fd_charge": np.array(fd_charge[:count]),
        }


def drift_rate(errors):
    """Least-squares slope of a run of per-cycle phase errors, in seconds a cycle; a straight
    fit keeps a picosecond of edge-time noise from reading as drift."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 3:
        raise ValueError("a drift needs at least three cycles")
    return float(np.polyfit(np.arange(errors.size), errors, 1)[0])


def settling_cycles(errors, drift=2e-12, window=10):
    """First cycle from which every window of `window` cycles drifts by less than `drift` a
    cycle, or None if the run never gets there."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < window + 1:
        raise ValueError(f"{errors.size} cycles are too few for a {window}-cycle drift window")
    rates = np.array([abs(drift_rate(errors[start:start + window + 1]))
                      for start in range(errors.size - window)])
    for start in range(rates.size):
        if np.all(rates[start:] < drift):
            return start
    return None


def behavioural_vcodiv(name, vctrl, frequency, ratio, sharpness=60, resistance=300, time_offset=0.0):
    """Phase-domain oscillator and divider chain as an ngspice subcircuit, for the settling
    run. The node ph integrates only the deviation from N times the reference, in feedback
    cycles, so it stays within a few units: a node that counted whole cycles would reach
    hundreds, and the solver's relative tolerance would then let its phase slip by tens of
    picoseconds. The outputs are smooth square waves with the edge order of qdiv2 (DIVCLK
    rises as I toggles). Their edges take about 120 ps, so that a 50 ps step limit resolves
    them; sharper edges were stepped over and the detector's charge came in 100 ps steps.
    A run that carries on from an earlier one at its time_offset keeps the earlier run's clock."""
    rate = 1 / T_REF
    points = ", ".join(f"{v:.5g}, {(f / ratio - rate) * 1e-9:.8g}" for v, f in zip(vctrl, frequency))
    clock = f"(time+{time_offset:.12g})" if time_offset else "time"
    phase = f"({rate:.8g}*{clock}+v(ph))"
    waves = {
        "i_o": f"sin(2*pi*{phase})",
        "q_o": f"sin(2*pi*({phase}-0.25))",
        "div_o": f"sin(4*pi*{phase})",
    }
    lines = [f".subckt {name} VCTRL I IB Q QB DIVCLK VDDD VSS",
             f"bph VSS ph i=pwl(v(VCTRL,VSS), {points})",
             "cph ph VSS 1n",
             "rph ph VSS 1e12"]
    for node, expr in waves.items():
        lines.append(f"b{node} {node} VSS v=0.5*v(VDDD,VSS)*(1+tanh({sharpness}*{expr}))")
        lines.append(f"b{node}b {node}b VSS v=0.5*v(VDDD,VSS)*(1-tanh({sharpness}*{expr}))")
    lines += [f"ri i_o I {resistance}", f"rib i_ob IB {resistance}",
              f"rq q_o Q {resistance}", f"rqb q_ob QB {resistance}",
              f"rdiv div_o DIVCLK {resistance}", "rdivb div_ob VSS 1meg",
              f".ends {name}"]
    return "\n".join(lines) + "\n"


RATIOS = {0: 12, 1: 16, 2: 20}
CASE_KEYS = ("f_ref", "bands", "filter", "vset_levels", "vset_ohms", "icp_up_a", "icp_dn_a",
             "fd_a", "mirror_tau_s", "converter")
MAX_INTERVAL = 2.5e-9
CODES = 32


class Converter:
    """Output current of the converters against their output node, as a fraction of the
    current at the middle of the window, from the pd's DC sweep at a few codes. Codes in
    between are interpolated and codes outside take the nearest measured one.

    Past the sweep each source falls linearly to zero at its own rail (UP at VDDA, DN at
    VSS) and holds its end value towards the other rail, so no current can push a node
    beyond the supply."""

    def __init__(self, given):
        try:
            grid = np.asarray(given["vcp_v"], dtype=float)
            codes = [int(code) for code in given["codes"]]
            up = np.asarray(given["up_scale"], dtype=float)
            down = np.asarray(given["dn_scale"], dtype=float)
            self.vdda = float(given["vdda_v"])
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"the converter sweep is incomplete or garbled ({error})") from None
        if grid.ndim != 1 or grid.size < 3 or np.any(np.diff(grid) <= 0):
            raise ValueError("the converter sweep needs three or more rising VCP points")
        if not 0 < grid[0] < grid[-1] < self.vdda:
            raise ValueError(f"the converter sweep {grid[0]}..{grid[-1]} V must lie inside "
                             f"0..{self.vdda} V")
        if not codes or codes != sorted(set(codes)) or not 0 <= codes[0] <= codes[-1] < CODES:
            raise ValueError(f"converter codes {codes} must rise inside 0..{CODES - 1}")
        for name, scale in (("up_scale", up), ("dn_scale", down)):
            if scale.shape != (len(codes), grid.size) or not np.all(np.isfinite(scale)):
                raise ValueError(f"{name} needs one finite curve of {grid.size} points a code")
            if np.any(scale < 0):
                raise ValueError(f"{name} holds a negative scale")

        # rails
        self.grid = np.concatenate([[0.0], grid, [self.vdda]])
        up = np.hstack([up[:, :1], up, np.zeros((len(codes), 1))])
        down = np.hstack([np.zeros((len(codes), 1)), down, down[:, -1:]])

        self.up, self.down = [], []
        for code in range(CODES):
            self.up.append(self.between(codes, up, code))
            self.down.append(self.between(codes, down, code))

    @staticmethod
    def between(codes, curves, code):
        if code <= codes[0]:
            return curves[0]
        if code >= codes[-1]:
            return curves[-1]
        upper = next(index for index, value in enumerate(codes) if value >= code)
        if codes[upper] == code:
            return curves[upper]
        share = (code - codes[upper - 1]) / (codes[upper] - codes[upper - 1])
        return curves[upper - 1] + share * (curves[upper] - curves[upper - 1])

    def sourcing(self, code, volts):
        return float(np.interp(volts, self.grid, self.up[code]))

    def sinking(self, code, volts):
        return float(np.interp(volts, self.grid, self.down[code]))


class Network:
    """The filter with or without the VSET source, stepped exactly through its eigenmodes.
    Inputs are (phase current into VCP, FD current into C1, VSET level)."""

    def __init__(self, filt, source_ohms=None):
        a, b = filt.matrices()
        b = np.hstack([b, np.zeros((3, 1))])
        if source_ohms is not None:
            g = 1 / source_ohms
            a = a - np.diag([0.0, g / filt.c1, g / filt.c3])
            b[:, 2] = [0.0, g / filt.c1, g / filt.c3]
        rates, vectors = np.linalg.eig(a)
        if np.max(np.abs(rates.imag)) > 1e-6 * np.max(np.abs(rates.real)):
            raise ValueError("the filter network has complex modes")
        self.rates = rates.real
        # the floating network keeps its charge, so one mode is a pure integrator
        self.integrator = np.abs(self.rates) < 1e-6 * np.max(np.abs(self.rates))
        self.divisor = np.where(self.integrator, 1.0, self.rates)
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.drive = self.inverse @ b

    def __call__(self, state, inputs, length):
        x = self.rates * length
        held = np.expm1(x) / self.divisor
        held[self.integrator] = length
        modes = (held * self.rates + 1) * (self.inverse @ state) + held * (self.drive @ inputs)
        return self.vectors @ modes


class Plant:
    """The analog half of Esparl as the logic sees it, one reference period a call.
    The divider phase u counts feedback cycles: I rises at whole u, Q a quarter later,
    and DIVCLK rises at every half."""

    def __init__(self, case, start_phase=0.0, vctrl=None):
        missing = [key for key in CASE_KEYS if key not in case]
        if missing:
            raise ValueError(f"the model case lacks {', '.join(missing)}")
        self.period = 1 / float(case["f_ref"])
        self.tables = {}
        for band, (volts, freqs) in case["bands"].items():
            volts, freqs = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
            if volts.size < 2 or volts.size != freqs.size or np.any(np.diff(volts) <= 0):
                raise ValueError(f"band {band}: the tuning table needs rising volts, one Hz each")
            if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
                raise ValueError(f"band {band}: the tuning table holds a non-positive frequency")
            self.tables[int(band)] = (volts, freqs)
        if sorted(self.tables) != list(range(16)):
            raise ValueError("the model case needs bands 0 to 15")
        self.curves = {band: (volts.tolist(), freqs.tolist(), (np.diff(freqs) / np.diff(volts)).tolist())
                       for band, (volts, freqs) in self.tables.items()}
        self.levels = [float(v) for v in case["vset_levels"]]
        if len(self.levels) != 3:
            raise ValueError("vset_levels needs the low, mid and high levels")
        self.pumps = {}
        for key in ("icp_up_a", "icp_dn_a", "fd_a"):
            values = np.asarray(case[key], dtype=float)
            if values.shape != (32,) or not np.all(np.isfinite(values)):
                raise ValueError(f"{key} needs 32 finite currents")
            self.pumps[key] = values
        self.tau = float(case["mirror_tau_s"])
        if not self.tau > 0:
            raise ValueError("mirror_tau_s must be positive")
        self.converter = Converter(case["converter"])
        self.vdda = self.converter.vdda
        if not 0 < self.levels[0] < self.levels[2] < self.vdda:
            raise ValueError(f"the VSET levels {self.levels} lie outside the supply")
        filt = Filter(**{key: float(case["filter"][key]) for key in ("r1", "c1", "c2", "r3", "c3")})
        self.loop = Network(filt)
        self.forced = Network(filt, float(case["vset_ohms"]))

        self.frequency_scale = 1.0
        self.phase = float(start_phase) % 1.0
        start = self.levels[1] if vctrl is None else float(vctrl)
        self.state = np.array([start, start, start])
        self.currents = np.zeros(3)
        self.refl = False
        self.pfd_up = self.pfd_dn = False
        self.phok = self.q_level(self.phase)
        self.ratio = RATIOS[2]
        self.band = 0
        self.enabled = False
        self.carried = []

    @property
    def vctrl(self):
        return float(self.state[2])

    @property
    def frequency(self):
        return self.oscillator(self.band, self.vctrl) if self.enabled else 0.0

    def oscillator(self, band, volts):
        """Tuning curve of the band, held at its end values past the table."""
        table, freqs, slopes = self.curves[band]
        if volts <= table[0]:
            value = freqs[0]
        elif volts >= table[-1]:
            value = freqs[-1]
        else:
            index = bisect.bisect_right(table, volts) - 1
            value = freqs[index] + (volts - table[index]) * slopes[index]
        return self.frequency_scale * value

    @staticmethod
    def q_level(phase):
        return int((phase - 0.25) % 1.0 < 0.5)

    def step(self, en, band, icp, nsel, vset, loop_en):
        if nsel not in RATIOS:
            raise ValueError(f"NSEL {nsel} selects no ratio")
        if not (0 <= band < 16 and 0 <= icp < 32 and 0 <= vset < 4):
            raise ValueError(f"code out of range: band {band}, icp {icp}, vset {vset}")
        self.ratio = RATIOS[nsel]
        self.band = int(band)
        self.enabled = bool(en)
        network = self.forced if vset else self.loop
        level = self.levels[vset - 1] if vset else 0.0

        # mirror targets, reached with the mirror's time constant
        if en:
            target = np.array([self.pumps["icp_up_a"][icp], self.pumps["icp_dn_a"][icp],
                               self.pumps["fd_a"][icp]])
        else:
            target = np.zeros(3)
        start_currents = self.currents.copy()

        # REF edge
        self.refl = True
        self.pfd_up = True
        if self.pfd_dn:
            self.pfd_up = self.pfd_dn = False
        self.phok = self.q_level(self.phase)
        gate_fd = not self.phok

        rises, self.carried = self.carried, []
        t = 0.0
        while t < self.period:
            f_start = self.oscillator(self.band, self.state[2]) if en else 0.0
            rate = f_start / self.ratio
            boundary = (np.floor(self.phase * 4 + 1e-9) + 1) / 4
            t_edge = t + (boundary - self.phase) / rate if rate > 0 else np.inf
            t_next = min(t + MAX_INTERVAL, t_edge, self.period)
            length = t_next - t

            # detector outputs held over the interval
            inside = self.phase + 1e-9
            i_level = inside % 1.0 < 0.5
            q_level = (inside - 0.25) % 1.0 < 0.5
            up = i_level and q_level
            down = q_level and not self.refl
            i_pd = i_fd = 0.0
            if en and loop_en:
                decay = np.exp(-t / self.tau) - np.exp(-t_next / self.tau)
                mean = target + (start_currents - target) * self.tau * decay / length
                vcp, vc1 = self.state[0], self.state[1]
                if up:
                    i_pd += mean[0] * self.converter.sourcing(icp, vcp)
                if down:
                    i_pd -= mean[1] * self.converter.sinking(icp, vcp)
                if gate_fd and self.pfd_up != self.pfd_dn:
                    # the FD's own output is not swept, so it takes the pd's curves at C1
                    i_fd = mean[2] * (self.pfd_up - self.pfd_dn)
                    i_fd *= (self.converter.sourcing(icp, vc1) if i_fd > 0
                             else self.converter.sinking(icp, vc1))
            inputs = np.array([i_pd, i_fd, level])

            new_state = network(self.state, inputs, length)
            if en:
                f_end = self.oscillator(self.band, new_state[2])
                if t_next == t_edge:
                    # land the edge where the mean frequency puts it
                    mean_rate = 0.5 * (f_start + f_end) / self.ratio
                    t_edge = t + (boundary - self.phase) / mean_rate
                    if t_edge <= self.period:
                        t_next = t_edge
                        new_state = network(self.state, inputs, t_next - t)
                        self.phase = boundary
                    else:
                        t_next = self.period
                        new_state = network(self.state, inputs, t_next - t)
                        self.phase += (t_next - t) * mean_rate
                else:
                    self.phase += length * 0.5 * (f_start + f_end) / self.ratio
                # an edge within a few femtoseconds of the boundary is on it
                if boundary - self.phase < 1e-9:
                    self.phase = boundary
            # The current is held over the interval at its starting value, so a node close to
            # a rail can step past it by a few millivolts: clip it, as the junctions would.
            self.state = np.clip(new_state, 0.0, self.vdda)
            t = t_next

            # edges at t
            if en and self.phase == boundary:
                quarter = int(round(boundary * 4)) % 4
                if quarter in (0, 2):
                    rises.append(t)
                if quarter == 2:
                    self.pfd_dn = True
                    if self.pfd_up:
                        self.pfd_up = self.pfd_dn = False
                elif quarter == 3:
                    self.refl = False

        # an edge that lands on the next REF edge belongs to the next period
        self.carried = [0.0 for r in rises if r >= self.period]
        rises = [r for r in rises if r < self.period]
        self.phase -= np.floor(self.phase)
        self.currents = target + (start_currents - target) * np.exp(-self.period / self.tau)
        return rises, self.q_level(self.phase)
