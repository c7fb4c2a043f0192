#!/usr/bin/env python3
"""Flicker noise of the ring's starving current from the bias chain, at ss, 125 C and 1.71 V.

    python3 scripts/vco_bias_noise.py --vctrl 0.80 [--rev REV] [--size xnb=6.7/1 ...]

A replica of stage 1's starving NMOS, its drain held at HOLD_V by a 0 V probe, is added to a
copy of the oscillator schematic (analog/vco.spice in the work tree, or at a git revision), and
one .noise run reads the probe current's noise density at 10 kHz and each device's share.
--size resizes a device of that copy (W/L in um), for trials.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esparl import dev  # noqa: E402
from esparl.spice import SimulationError, read_raw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = "analog/vco.spice"
REPLICA_OF = "xns1"
HOLD_V = 0.4
SPOT_HZ = 1e4
NGSPICE = os.environ.get("ESPARL_NGSPICE", "ngspice")


def schematic_text(rev):
    if rev is None:
        return (ROOT / SCHEMATIC).read_text()
    return subprocess.run(["git", "-C", str(ROOT), "show", f"{rev}:{SCHEMATIC}"], check=True,
                          capture_output=True, text=True).stdout


def resized(text, sizes):
    """The schematic text with each named device's w and l replaced."""
    lines, left = [], dict(sizes)
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in left:
            width, length = left.pop(words[0])
            line = re.sub(r"\bw=[0-9.]+", f"w={width}", line)
            line = re.sub(r"\bl=[0-9.]+", f"l={length}", line)
        lines.append(line)
    if left:
        raise SimulationError(f"no device {', '.join(left)} in the schematic")
    return "\n".join(lines) + "\n"


def size_of(text):
    name, _, size = text.partition("=")
    width, _, length = size.partition("/")
    try:
        return name, (float(width), float(length))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=W/L") from None


def probed_copy(text):
    """The vco subcircuit as vco_probe, with port NOISE at 1 V per ampere of the replica's
    drain current."""
    lines, replica = [], None
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "vco"]:
            line = ".subckt vco_probe " + " ".join(words[2:]) + " NOISE"
        elif words[:2] == [".ends", "vco"]:
            if replica is None:
                raise SimulationError(f"{REPLICA_OF} is not in the schematic")
            lines += [replica, f"vprobe PROBE_D VSS {HOLD_V}", "hprobe NOISE 0 vprobe 1"]
            line = ".ends vco_probe"
        elif words and words[0] == REPLICA_OF:
            replica = " ".join(["xreplica", "PROBE_D"] + words[2:])
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(header, netlist, vctrl, band, raw):
    bits = "\n".join(f"vband{bit} band{bit} 0 {'{vdd}' if band >> bit & 1 else 0}"
                     for bit in range(4))
    # No .save line: a .save list stops ngspice's noise analysis from storing its plot.
    # KLU is left off, since it breaks .noise.
    return "\n".join([
        "* esparl starving current noise",
        f".include {header}",
        f".include {netlist}",
        "vdda vdda 0 {vdd}",
        "ven en 0 {vdd}",
        f"vnoise vctrl 0 dc {vctrl} ac 1",
        bits,
        "xdut vctrl en band0 band1 band2 band3 out vdda 0 noise vco_probe",
        "cout out 0 4f",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "op",
        "print v(noise)",
        f"noise v(noise) vnoise dec 20 1e3 1e6 1",
        "setplot noise1",
        f"write {raw} all",
        "rusage all",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def run(rundir, text, vctrl, band):
    corner = dev.corners()["ss"]
    env = dev.run_folder(corner, rundir, probed_copy(text))
    raw = rundir / "bias_noise.raw"
    path = rundir / "bias_noise.sp"
    path.write_text(deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vctrl, band, raw))
    if raw.exists():
        raw.unlink()
    log = rundir / "bias_noise.log"
    with open(log, "w") as output:
        process = subprocess.Popen([NGSPICE, "-b", str(path)], cwd=rundir, stdout=output,
                                   stderr=subprocess.STDOUT, env={**os.environ, "HOME": str(rundir)})
        _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if re.search(r"(^|\s)(error|fatal)\b|singular matrix", line, re.I)]
    if os.waitstatus_to_exitcode(status) != 0 or problems or not raw.exists():
        raise SimulationError(f"ngspice failed ({'; '.join(problems[:3]) or 'no rawfile'}); see {log}")
    found = re.search(r"^v\(noise\) = *([-+0-9.eE]+)", text, re.M)
    if not found:
        raise SimulationError(f"no operating point of the probe in {log}")
    waves = read_raw(raw)
    freq = waves["frequency"]
    spot = {name: float(np.interp(SPOT_HZ, freq, values)) for name, values in waves.items()
            if name.startswith("onoise")}
    return float(found.group(1)), spot, usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--vctrl", type=float, required=True, help="VCTRL at the lock point (V)")
    parser.add_argument("--band", type=int, default=0)
    parser.add_argument("--rev", default=None, help="git revision of analog/vco.spice (default: the work tree)")
    parser.add_argument("--size", type=size_of, action="append", default=[],
                        help="NAME=W/L, a trial size for one device")
    parser.add_argument("--dir", default="build/bias_noise")
    args = parser.parse_args(argv)
    tag = re.sub(r"[^A-Za-z0-9_.-]", "_", args.rev or "tree")
    try:
        text = resized(schematic_text(args.rev), dict(args.size))
        current, spot, cpu = run((ROOT / args.dir / tag).resolve(), text, args.vctrl, args.band)
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    total = spot.pop("onoise_spectrum")
    sizes = "".join(f", {name} {w}/{l}" for name, (w, l) in args.size)
    print(f"schematic {args.rev or 'work tree'}{sizes}, ss 125 C 1.71 V, VCTRL {args.vctrl} V")
    print(f"starving current {abs(current) * 1e6:.1f} uA, noise at 10 kHz {total:.3g} A/rtHz")
    shares = {name.split(".")[3]: value for name, value in spot.items()
              if name.count(".") == 4 and not name.endswith("1overf")}
    for name, value in sorted(shares.items(), key=lambda item: -item[1])[:6]:
        print(f"  {name:10s} {value:.3g} A/rtHz ({100 * value ** 2 / total ** 2:.1f}% of the power)")
    print(f"ngspice CPU {cpu:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
