"""Magic's extracted netlist with each device's fingers merged into one device.

    python3 -m esparl.merge build/extracted/vco.spice build/merged/vco.spice
    python3 -m esparl.merge --check build/extracted/vco.spice build/merged/vco.spice

Magic writes one MOS device a finger. We group the MOS devices that share the model, W, L,
gate, bulk and the pair of source and drain nets (either way round) and any other parameter,
and write each group as one device of the finger width with m and mult equal to the count.
Repeated parallel instances of one size are grouped the same way as the fingers of one device.
A finger's junction area and perimeter are booked on the net that its terminal touches, and the
merged device takes each net's sum divided by the count, because Magic's inner fingers share
their diffusion and carry smaller areas than the outer ones. Wiring capacitors, MIM capacitors,
resistors and every other element are kept as Magic wrote them.

The output is read back and checked against Magic's netlist before it is kept: the same ports,
total and per-net wiring capacitance within 0.1%, junction area and perimeter summed per net and
model equal, the same W times m per group of model, L and terminal nets, and every other element
unchanged. A failed check writes nothing and exits non-zero.
"""

import argparse
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

WIRING_TOLERANCE = 1e-3
EXACT_TOLERANCE = 1e-6
SHOWN = 12
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
MOS_MODEL = re.compile(r"__[np]fet_", re.I)
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class MergeError(Exception):
    pass


def number(text, where=""):
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise MergeError(f"{where}: '{text}' is not a number")
    value = float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise MergeError(f"{where}: '{text}' is not finite")
    return value


def compact(value):
    return f"{value:.10g}"


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    params: dict = field(default_factory=dict)
    value: float = 0.0
    line: str = ""
    where: str = ""

    @property
    def is_mos(self):
        return self.name[0] in "xX" and bool(MOS_MODEL.search(self.model)) and len(self.nodes) == 4

    @property
    def count(self):
        return self.param("m", 1.0)

    def param(self, key, default=None):
        if key in self.params:
            return number(self.params[key], f"{self.where} {key}")
        if default is None:
            raise MergeError(f"{self.where}: {self.name} has no {key}")
        return default


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list
    capacitors: list
    source: str = ""


def logical_lines(text, source):
    """(line number, text) of each line, continuations joined."""
    joined = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not joined:
                raise MergeError(f"{source}:{line_number}: a continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((line_number, line))
    return joined


def parse_element(words, where):
    name = words[0]
    kind = name[0].lower()
    if kind == "c" or kind == "r":
        if len(words) != 4:
            raise MergeError(f"{where}: {name} should read '{name} NODE NODE VALUE'")
        return Element(name, words[1:3], value=number(words[3], where), where=where)
    if kind != "x":
        raise MergeError(f"{where}: element {name} is of a kind that is not handled")
    positional = [word for word in words[1:] if "=" not in word]
    assignments = [word for word in words[1:] if "=" in word]
    if words[1 + len(positional):] != assignments or len(positional) < 2:
        raise MergeError(f"{where}: {name} should read 'NAME NODES... MODEL KEY=VALUE...'")
    params = {}
    for word in assignments:
        key, _, text = word.partition("=")
        if not key or not text:
            raise MergeError(f"{where}: {name} has a broken parameter '{word}'")
        params[key.lower()] = text
    element = Element(name, positional[:-1], positional[-1], params, where=where)
    if element.is_mos:
        for key in ("w", "l") + JUNCTION_KEYS:
            if element.param(key) < 0:
                raise MergeError(f"{where}: {name} has a negative {key}")
        if "nf" in params and element.param("nf") != 1:
            raise MergeError(f"{where}: {name} is written with nf, which is not merged")
        if element.param("mult", 1.0) != element.count:
            raise MergeError(f"{where}: {name} has m and mult that differ")
    return element


def parse(text, source="netlist"):
    """The one subcircuit of an extracted netlist; any line not understood is an error."""
    name, ports, devices, capacitors = None, None, [], []
    ended = False
    for line_number, line in logical_lines(text, source):
        where = f"{source}:{line_number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise MergeError(f"{where}: a second .subckt")
            if len(words) < 2:
                raise MergeError(f"{where}: .subckt has no name")
            name, ports = words[1], words[2:]
        elif head == ".ends":
            if name is None or ended:
                raise MergeError(f"{where}: .ends without its .subckt")
            ended = True
        elif name is None or ended:
            raise MergeError(f"{where}: '{line}' lies outside the subcircuit")
        else:
            element = parse_element(words, where)
            element.line = line
            (capacitors if element.name[0] in "cC" else devices).append(element)
    if name is None:
        raise MergeError(f"{source}: no .subckt")
    if not ended:
        raise MergeError(f"{source}: the subcircuit {name} has no .ends")
    if not any(device.is_mos for device in devices):
        raise MergeError(f"{source}: no MOS device")
    return Netlist(name, ports, devices, capacitors, source)


def net(node):
    return node.lower()


def group_key(device):
    """Fingers that may be merged: model, W, L, gate, bulk, the source and drain pair either
    way round, and every other parameter."""
    drain, gate, source, bulk = (net(node) for node in device.nodes)
    rest = tuple(sorted((key, value) for key, value in device.params.items()
                        if key not in ("w", "l", "m", "mult") + JUNCTION_KEYS))
    return (device.model.lower(), device.param("w"), device.param("l"), gate, bulk,
            tuple(sorted((drain, source))), rest)


def merged_device(fingers):
    first = fingers[0]
    drain, source = net(first.nodes[0]), net(first.nodes[2])
    count = sum(finger.count for finger in fingers)
    area, perimeter = defaultdict(float), defaultdict(float)
    for finger in fingers:
        weight = finger.count
        area[net(finger.nodes[0])] += weight * finger.param("ad")
        perimeter[net(finger.nodes[0])] += weight * finger.param("pd")
        area[net(finger.nodes[2])] += weight * finger.param("as")
        perimeter[net(finger.nodes[2])] += weight * finger.param("ps")
    if drain == source:
        # both terminals on one net: split that net's sum evenly between them
        junction = {"ad": area[drain] / (2 * count), "as": area[drain] / (2 * count),
                    "pd": perimeter[drain] / (2 * count), "ps": perimeter[drain] / (2 * count)}
    else:
        junction = {"ad": area[drain] / count, "as": area[source] / count,
                    "pd": perimeter[drain] / count, "ps": perimeter[source] / count}
    words = [first.name, *first.nodes, first.model, f"w={first.params['w']}", f"l={first.params['l']}"]
    words += [f"{key}={compact(junction[key])}" for key in JUNCTION_KEYS]
    words += [f"m={compact(count)}", f"mult={compact(count)}"]
    words += [f"{key}={value}" for key, value in first.params.items()
              if key not in ("w", "l", "m", "mult") + JUNCTION_KEYS]
    return " ".join(words)


def merge(netlist):
    """Text of the merged netlist, devices in the order of each group's first finger."""
    groups = defaultdict(list)
    order = []
    for device in netlist.devices:
        if device.is_mos:
            key = group_key(device)
            if key not in groups:
                order.append(("mos", key))
            groups[key].append(device)
        else:
            order.append(("kept", device))
    lines = [f"* {netlist.name}: Magic's extraction with each device's fingers merged",
             f"* written by esparl.merge from {netlist.source}; edits are lost on the next build",
             f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    for kind, item in order:
        if kind == "kept":
            lines.append(item.line)
        elif len(groups[item]) == 1:
            lines.append(groups[item][0].line)
        else:
            lines.append(merged_device(groups[item]))
    lines += [capacitor.line for capacitor in netlist.capacitors]
    lines.append(f".ends {netlist.name}")
    return "\n".join(lines) + "\n"


def wiring(netlist):
    """Total wiring capacitance and each net's share of it (both ends counted)."""
    per_net = defaultdict(float)
    for capacitor in netlist.capacitors:
        for node in capacitor.nodes:
            per_net[net(node)] += capacitor.value
    return sum(capacitor.value for capacitor in netlist.capacitors), per_net


def junctions(netlist):
    """Area and perimeter of junctions, summed per (net, model), m times each device's own."""
    area, perimeter = defaultdict(float), defaultdict(float)
    for device in netlist.devices:
        if not device.is_mos:
            continue
        model, weight = device.model.lower(), device.count
        for node, area_key, perimeter_key in ((device.nodes[0], "ad", "pd"), (device.nodes[2], "as", "ps")):
            area[(net(node), model)] += weight * device.param(area_key)
            perimeter[(net(node), model)] += weight * device.param(perimeter_key)
    return area, perimeter


def widths(netlist):
    """W times m summed per group of model, L, gate, bulk and source-drain pair."""
    total = defaultdict(float)
    for device in netlist.devices:
        if device.is_mos:
            drain, gate, source, bulk = (net(node) for node in device.nodes)
            key = (device.model.lower(), device.param("l"), gate, bulk, tuple(sorted((drain, source))))
            total[key] += device.param("w") * device.count
    return total


def plain(text):
    try:
        return compact(number(text))
    except MergeError:
        return text.lower()


def kept(netlist):
    """Every element but the MOS devices, by nodes, model and parameters."""
    return sorted((tuple(net(node) for node in device.nodes), device.model.lower(),
                   tuple(sorted((key, plain(value)) for key, value in device.params.items())),
                   device.value)
                  for device in netlist.devices if not device.is_mos)


def close(a, b, tolerance):
    return abs(a - b) <= tolerance * max(abs(a), abs(b)) + 1e-30


def compare(table_magic, table_merged, label, tolerance, unit, scale=1.0):
    problems = []
    for key in sorted(set(table_magic) | set(table_merged), key=str):
        a, b = table_magic.get(key, 0.0), table_merged.get(key, 0.0)
        if not close(a, b, tolerance):
            problems.append(f"{label(key)}: {a * scale:.6g} {unit} in Magic's netlist, "
                            f"{b * scale:.6g} {unit} merged")
    return problems


def on_net(what):
    return lambda key: f"{what} on net {key}" if isinstance(key, str) else f"{what} on net {key[0]} ({key[1]})"


def of_group(key):
    model, length, gate, bulk, (one, other) = key
    return f"W times m of {model} L={length:g} with gate {gate} and bulk {bulk} between {one} and {other}"


def check(magic, merged):
    """What the merged netlist gets wrong against Magic's, as a list of plain sentences."""
    problems = []
    if magic.name.lower() != merged.name.lower() or [net(p) for p in magic.ports] != [net(p) for p in merged.ports]:
        problems.append(f"ports differ: Magic's .subckt {magic.name} {' '.join(magic.ports)}, "
                        f"merged .subckt {merged.name} {' '.join(merged.ports)}")

    total_magic, net_magic = wiring(magic)
    total_merged, net_merged = wiring(merged)
    if total_magic <= 0:
        problems.append("Magic's netlist has no wiring capacitance")
    if not close(total_magic, total_merged, WIRING_TOLERANCE):
        problems.append(f"total wiring capacitance is {total_merged * 1e15:.4f} fF merged against "
                        f"{total_magic * 1e15:.4f} fF in Magic's netlist, outside 0.1%")
    problems += compare(net_magic, net_merged, on_net("wiring capacitance"), WIRING_TOLERANCE, "fF", 1e15)

    area_magic, perimeter_magic = junctions(magic)
    area_merged, perimeter_merged = junctions(merged)
    problems += compare(area_magic, area_merged, on_net("junction area"), EXACT_TOLERANCE, "um2")
    problems += compare(perimeter_magic, perimeter_merged, on_net("junction perimeter"), EXACT_TOLERANCE, "um")
    problems += compare(widths(magic), widths(merged), of_group, EXACT_TOLERANCE, "um")

    if kept(magic) != kept(merged):
        problems.append("the elements other than MOS devices (MIM capacitors, resistors) differ "
                        "from those that Magic wrote")
    return problems


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MergeError(f"{path} does not exist")
    return parse(path.read_text(errors="replace"), str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m esparl.merge",
                                     description="Merge the fingers of Magic's extracted netlist.")
    parser.add_argument("magic", help="Magic's netlist, as signoff extract writes it")
    parser.add_argument("merged", help="the merged netlist to write (or with --check, to check)")
    parser.add_argument("--check", action="store_true", help="check an existing merged netlist only")
    args = parser.parse_args(argv)
    out = Path(args.merged)
    written = out.with_name(out.name + ".partial")
    # The check reads the file back as written. A failed merge also removes the last good
    # output, so that no bench can simulate a netlist of an older drawing.
    if not args.check:
        out.unlink(missing_ok=True)
    try:
        magic = read(args.magic)
        if args.check:
            merged = read(out)
        else:
            written.parent.mkdir(parents=True, exist_ok=True)
            written.write_text(merge(magic))
            merged = read(written)
        problems = check(magic, merged)
    except MergeError as error:
        written.unlink(missing_ok=True)
        print(f"esparl.merge: {error}", file=sys.stderr)
        return 1
    if problems:
        written.unlink(missing_ok=True)
        for problem in problems[:SHOWN]:
            print(f"esparl.merge: {problem}", file=sys.stderr)
        if len(problems) > SHOWN:
            print(f"esparl.merge: and {len(problems) - SHOWN} more", file=sys.stderr)
        print(f"esparl.merge: {out} fails its check against {args.magic}"
              + ("" if args.check else "; nothing written"), file=sys.stderr)
        return 1
    if not args.check:
        written.replace(out)
    fingers = sum(device.count for device in magic.devices if device.is_mos)
    devices = sum(1 for device in merged.devices if device.is_mos)
    total, _ = wiring(merged)
    print(f"esparl.merge: {out}: {fingers:g} MOS fingers as {devices} devices, "
          f"{total * 1e15:.1f} fF of wiring, checked against {args.magic}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
