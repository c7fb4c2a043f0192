"""ngspice runs for the Esparl benches: one run folder a deck, one thread a run."""

import os
import re
import resource
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NGSPICE = os.environ.get("ESPARL_NGSPICE", "ngspice")
ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    iref_ua: float

    @classmethod
    def from_env(cls, env=None):
        env = os.environ if env is None else env
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
                                   "SIGNOFF_TEMP", "SIGNOFF_IREF_UA") if not env.get(key)]
        if missing:
            raise SimulationError(f"corner not set: {', '.join(missing)} missing from the environment")
        return cls(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]),
                   float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_IREF_UA"]))


class Waves(dict):
    """Vectors of one analysis by lower-case name; 'time' or 'frequency' is the scale."""

    def __getitem__(self, name):
        try:
            return super().__getitem__(vector_name(name) if name.lower() not in self else name.lower())
        except KeyError:
            raise SimulationError(f"vector {name} is not in the run's output "
                                  f"(have: {', '.join(sorted(self))})") from None


def read_raw(path):
    """Binary or ASCII ngspice rawfile, real vectors only, first plot only."""
    data = Path(path).read_bytes()
    header_end = data.find(b"Binary:\n")
    binary = header_end >= 0
    if not binary:
        header_end = data.find(b"Values:\n")
    if header_end < 0:
        raise SimulationError(f"{path}: no Binary: or Values: section")
    header = data[:header_end].decode("latin-1")
    fields = {}
    lines = header.splitlines()
    names = []
    for index, line in enumerate(lines):
        if ":" in line and not line.startswith("\t"):
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
        if line.strip().lower() == "variables:":
            for entry in lines[index + 1:]:
                parts = entry.split()
                if len(parts) >= 3:
                    names.append(parts[1].lower())
            break
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path}: rawfile header lacks variable or point counts") from None
    if "complex" in fields.get("flags", ""):
        raise SimulationError(f"{path}: complex rawfiles are not read")
    if len(names) != count:
        raise SimulationError(f"{path}: {len(names)} variable names for {count} variables")
    body = data[header_end + len(b"Binary:\n"):]
    if binary:
        values = np.frombuffer(body, dtype="<f8")
        if values.size < count * points:
            raise SimulationError(f"{path}: rawfile cut short ({values.size} of {count * points} values)")
        table = values[:count * points].reshape(points, count)
    else:
        numbers = [float(x) for x in re.findall(r"[-+0-9.eE]+", body.decode("latin-1").replace("\t", " "))]
        table = np.array(numbers).reshape(points, count + 1)[:, 1:]
    return Waves({name: table[:, column].copy() for column, name in enumerate(names)})


def vector_name(expr):
    """The rawfile's name for a saved expression such as v(x1.out) or i(vdd)."""
    expr = expr.strip().lower()
    if re.fullmatch(r"[vi]\(.+\)", expr):
        return expr
    return f"v({expr})"


def is_noise(analysis):
    return analysis.split()[:1] in (["noise"], [".noise"])


def with_klu(options):
    """A run's option words with ngspice's KLU solver among them."""
    words = options.split()
    return words if "klu" in (word.lower() for word in words) else ["klu"] + words


class Bench:
    """The header, netlist and run folder of one corner, with a deck runner."""

    def __init__(self, header, netlist, rundir, corner, seed=None):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.rundir = Path(rundir)
        self.corner = corner
        self.seed = seed
        for path, what in ((self.header, "header"), (self.netlist, "netlist")):
            if not path.is_file():
                raise SimulationError(f"the {what} {path} does not exist")
        self.rundir.mkdir(parents=True, exist_ok=True)
        self.cpu_seconds = {}
        self.log_times = {}
        self.defined = None

    @classmethod
    def from_env(cls, env=None):
        env = os.environ if env is None else env
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not env.get(key):
                raise SimulationError(f"{key} is not set; the benches run under signoff "
                                      "or with the dev set-up of esparl.dev")
        return cls(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"],
                   Corner.from_env(env), env.get("SIGNOFF_SEED") or None)

    @property
    def vdd(self):
        return self.corner.vdd

    def kit_cells(self, name, circuit):
        """A file of the kit cells that the bench's own circuit instantiates and the netlist
        lacks (a drawn block's extraction is flat), or None."""
        from esparl import netlists

        used = netlists.kit_cells_used(circuit)
        if not used:
            return None
        if self.defined is None:
            self.defined = netlists.defined(netlists.expanded(self.netlist))
        missing = used - self.defined
        if not missing:
            return None
        path = self.rundir / f"{name}_kit_cells.spice"
        path.write_text(netlists.subcircuits(netlists.kit_library(), missing))
        return path

    def opening(self, name, circuit, preamble):
        """Title, the seed preamble, the header and netlist, and the circuit."""
        cells = self.kit_cells(name, circuit)
        return [
            f"* esparl {name} at {self.corner.name}",
            # ahead of the header: ngspice keeps the first .option seed of a deck
            preamble.strip(),
            f".include {self.header}",
            f".include {self.netlist}",
        ] + ([f".include {cells}"] if cells else []) + [circuit.strip()]

    def deck(self, name, circuit, analysis, save, options="", preamble=""):
        raw = self.rundir / f"{name}.raw"
        saves = " ".join(save)
        if is_noise(analysis):
            text, _ = self.noise_deck(name, circuit, [([], analysis)], options, preamble)
            return text, raw
        lines = self.opening(name, circuit, preamble) + [
            # keep only the vectors that the bench reads: a long loop run that keeps every
            # node grows to a gigabyte and runs two to three times slower; a run that hands
            # its state to the next keeps every node, on a coarse output grid
            f".save {saves}",
            # KLU for every run: against ngspice's default sparse solver it gave the same
            # currents to 1e-16 A in the pd's DC sweep and the same ring rate to 1e-12 in a
            # transistor prerun, at 64% and 80% of the CPU
            f".options {' '.join(with_klu(options))}",
            ".control",
            "set num_threads=1",
            "set filetype=binary",
            f"{analysis}",
            "rusage all",
            f"write {raw} {saves}",
            "quit",
            ".endc",
            ".end",
            "",
        ]
        return "\n".join(line for line in lines if line != ""), raw

    def noise_deck(self, name, circuit, steps, options="", preamble=""):
        """A deck of one or more .noise analyses, each after its own control lines (alter),
        with each spectrum plot and every device's share written to its own rawfile."""
        raws = [self.rundir / (f"{name}.raw" if len(steps) == 1 else f"{name}_{index:02d}.raw")
                for index in range(len(steps))]
        # KLU is left out because ngspice's noise analysis fails under it, and so is .save,
        # which stops the noise analysis from keeping its spectrum plot.
        words = [word for word in options.split() if word.lower() != "klu"]
        lines = self.opening(name, circuit, preamble) + [
            f".options {' '.join(words)}" if words else "",
            ".control",
            "set num_threads=1",
            "set filetype=binary",
        ]
        for index, ((commands, analysis), raw) in enumerate(zip(steps, raws)):
            if not is_noise(analysis):
                raise SimulationError(f"{name}: '{analysis}' is not a noise analysis")
            # every noise analysis adds a spectrum plot and an integrated one
            lines += list(commands) + [analysis, f"setplot noise{2 * index + 1}", f"write {raw} all"]
        lines += ["rusage all", "quit", ".endc", ".end", ""]
        return "\n".join(line for line in lines if line != ""), raws

    def run(self, name, circuit, analysis, save, options="", timeout=3600, preamble=""):
        """Run one deck in its own folder; return its vectors or raise SimulationError."""
        if not re.fullmatch(r"[A-Za-z0-9_.-]+", name):
            raise SimulationError(f"bad run name {name!r}")
        words = analysis.split()
        if words and words[0].lower() == "tran" and len([w for w in words[1:] if w.lower() != "uic"]) < 4:
            # ngspice's default maximum step is the print step itself, which silently sets
            # the run's length in CPU
            raise SimulationError(f"{name}: the transient '{analysis}' gives no maximum step")
        if is_noise(analysis):
            return self.run_noise(name, circuit, [([], analysis)], save, options, timeout, preamble)[0]
        text, raw = self.deck(name, circuit, analysis, save, options, preamble)
        waves = self.execute(name, text, [raw], timeout)[0]
        if list(save) == ["all"]:
            if not any(vector.startswith("v(") for vector in waves):
                raise SimulationError(f"{name}: no node voltages in {raw}")
            return waves
        wanted = [vector_name(expr) for expr in save]
        absent = [expr for expr, vec in zip(save, wanted) if vec not in waves]
        if absent:
            raise SimulationError(f"{name}: vectors {', '.join(absent)} missing from {raw}")
        return waves

    def run_noise(self, name, circuit, steps, save, options="", timeout=3600, preamble=""):
        """Several .noise analyses in one deck, each after its control lines; their plots."""
        if not re.fullmatch(r"[A-Za-z0-9_.-]+", name):
            raise SimulationError(f"bad run name {name!r}")
        if not steps:
            raise SimulationError(f"{name}: no noise analysis to run")
        text, raws = self.noise_deck(name, circuit, steps, options, preamble)
        plots = self.execute(name, text, raws, timeout)
        for raw, waves in zip(raws, plots):
            absent = [vector for vector in save if vector.lower() not in waves]
            if absent:
                raise SimulationError(f"{name}: noise vectors {', '.join(absent)} missing from {raw}")
        return plots

    def execute(self, name, text, raws, timeout):
        deck = self.rundir / f"{name}.sp"
        log = self.rundir / f"{name}.log"
        deck.write_text(text)
        for raw in raws:
            if raw.exists():
                raw.unlink()
        with open(log, "w") as output:
            try:
                process = subprocess.Popen([NGSPICE, "-b", str(deck)], cwd=self.rundir,
                                           stdout=output, stderr=subprocess.STDOUT, text=True)
            except FileNotFoundError:
                raise SimulationError(f"{NGSPICE} is not installed") from None
            # wait4 gives this child's own CPU time, which RUSAGE_CHILDREN cannot when
            # several runs go at once from threads of one bench
            expired = threading.Event()

            def expire():
                expired.set()
                process.kill()

            timer = threading.Timer(timeout, expire)
            timer.start()
            try:
                _, status, usage = os.wait4(process.pid, 0)
            finally:
                timer.cancel()
            process.returncode = os.waitstatus_to_exitcode(status)
        output_text = log.read_text(errors="replace")
        self.cpu_seconds[name] = usage.ru_utime + usage.ru_stime
        self.log_times[name] = log_times(output_text)
        if expired.is_set():
            raise SimulationError(f"{name}: ngspice passed its {timeout} s limit; see {log}")
        problems = [line for line in output_text.splitlines()
                    if re.search(r"(^|\s)(error|fatal)\b|could not find|singular matrix|"
                                 r"timestep too small|simulation interrupted", line, re.I)
                    and "warning" not in line.lower()]
        missing = [raw for raw in raws if not raw.exists()]
        if process.returncode != 0 or problems or missing:
            detail = "; ".join(problems[:3]) or f"exit {process.returncode}"
            raise SimulationError(f"{name}: ngspice failed ({detail}); see {log}")
        return [read_raw(raw) for raw in raws]


def process_cpu_seconds():
    """User and system CPU of this process and of every child it has waited for."""
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def log_times(text):
    """ngspice's own timing lines from a run log: total elapsed and analysis seconds."""
    times = {}
    for key, pattern in (("elapsed", r"Total elapsed time \(seconds\) = *([0-9.eE+-]+)"),
                         ("analysis", r"Total analysis time \(seconds\) = *([0-9.eE+-]+)")):
        found = re.findall(pattern, text)
        if found:
            times[key] = float(found[-1])
    return times


def cpu_note(bench, names=None):
    """One line of per-run CPU figures: the child's CPU and ngspice's own analysis time."""
    names = sorted(bench.cpu_seconds) if names is None else names
    parts = []
    for name in names:
        logged = bench.log_times.get(name, {})
        analysis = logged.get("analysis")
        parts.append(f"{name} {bench.cpu_seconds[name]:.1f} s"
                     + (f" (analysis {analysis:.1f} s)" if analysis is not None else ""))
    return "CPU " + ", ".join(parts)


def junction(width, fingers=1):
    """ad, as, pd, ps for a device of total width W (um) with 0.29 um diffusions.

    Inner strips are shared between fingers, as in the kit's own device symbols: the drain
    takes int((nf + 1) / 2) strips and the source int((nf + 2) / 2)."""
    finger = width / fingers
    drain, source = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"ad={round(0.29 * finger * drain, 4)} as={round(0.29 * finger * source, 4)} "
            f"pd={round(2 * (finger + 0.29) * drain, 4)} ps={round(2 * (finger + 0.29) * source, 4)}")


def junction_errors(text):
    """Every kit MOS line of a netlist against junction() of its W and nf: the count of lines
    read and (instance, key, written, expected) for each ad, as, pd or ps off by over 1e-4."""
    checked, errors = 0, []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or "fet_01v8" not in line:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        wanted = dict(item.split("=") for item in junction(float(params["w"]), int(params.get("nf", 1))).split())
        for key, value in wanted.items():
            if key not in params or abs(float(params[key]) - float(value)) > 1e-4:
                errors.append((words[0], key, params.get(key), float(value)))
        checked += 1
    return checked, errors
