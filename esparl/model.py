"""Sampled model of the Esparl loop.

The loop is stepped in short intervals that are cut at every detector edge, so the
converter currents are piecewise constant and the filter update over each interval is
exact (matrix exponential of the RC network). The oscillator's phase follows the
measured tuning curve of one band, and the divider chain is its phase divided by N.
Edges use the same conventions as the circuit: I rises at whole feedback cycles, Q a
quarter later, I falls at the half; REF is late when it rises after I falls.
"""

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

    def impedance(self, frequency):
        """Transimpedance from the phase converter's current to VCTRL."""
        a, b = self.matrices()
        out = []
        for f in np.atleast_1d(frequency):
            s = 2j * np.pi * f
            out.append(np.linalg.solve(s * np.eye(3) - a, b[:, 0])[2])
        return np.array(out)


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

    def open_loop(self, frequency, volts):
        """Continuous-time open-loop gain with half a reference period of sampling delay."""
        frequency = np.atleast_1d(frequency).astype(float)
        s = 2j * np.pi * frequency
        gain = self.icp_up / (2 * np.pi) * self.filt.impedance(frequency) * \
            2 * np.pi * self.kvco(volts) / (s * self.ratio)
        return gain * np.exp(-s * T_REF / 2)

    def margins(self, volts):
        """Crossover (Hz), phase margin (degrees) and closed-loop -3 dB bandwidth (Hz)."""
        grid = np.logspace(4, 8, 4000)
        gain = self.open_loop(grid, volts)
        magnitude = np.abs(gain)
        below = np.nonzero(magnitude < 1)[0]
        if below.size == 0 or below[0] == 0:
            raise ValueError("the open-loop gain has no unity crossing between 10 kHz and 100 MHz")
        index = below[0]
        crossover = np.interp(1, magnitude[[index, index - 1]], grid[[index, index - 1]])
        margin = 180 + np.degrees(np.angle(self.open_loop(crossover, volts)[0]))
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


def behavioural_vcodiv(name, vctrl, frequency, ratio, sharpness=60, resistance=300):
    """Phase-domain oscillator and divider chain as an ngspice subcircuit, for the settling
    run. The node ph integrates only the deviation from N times the reference, in feedback
    cycles, so it stays within a few units: a node that counted whole cycles would reach
    hundreds, and the solver's relative tolerance would then let its phase slip by tens of
    picoseconds. The outputs are smooth square waves with the edge order of qdiv2 (DIVCLK
    rises as I toggles). Their edges take about 120 ps, so that a 50 ps step limit resolves
    them; sharper edges were stepped over and the detector's charge came in 100 ps steps."""
    rate = 1 / T_REF
    points = ", ".join(f"{v:.5g}, {(f / ratio - rate) * 1e-9:.8g}" for v, f in zip(vctrl, frequency))
    phase = f"({rate:.8g}*time+v(ph))"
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
