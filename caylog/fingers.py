import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TOLERANCE = 0.01


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text, source):
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{index}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((index, line))
    return lines


def parse(text, source="netlist"):
    """Subcircuits of a netlist: name -> (ports, instances), each instance (name, nodes, model, params)."""
    circuits = {}
    current = None
    for index, line in logical_lines(text, source):
        words = line.split()
        head = words[0].lower()
        where = f"{source}:{index}"
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"{where}: bad .subckt")
            current = words[1].lower()
            circuits[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            current = None
        elif head in (".end", ".include", ".lib", ".param", ".option", ".options"):
            continue
        elif head[0] in "xcr":
            if current is None:
                raise NetlistError(f"{where}: element outside a subcircuit")
            plain = [w for w in words[1:] if "=" not in w]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
            if len(plain) < 2:
                raise NetlistError(f"{where}: element with too few nodes")
            if head[0] == "x":
                nodes, model = plain[:-1], plain[-1].lower()
            else:
                nodes, model = plain[:2], None
            circuits[current][1].append((words[0].lower(), [n.lower() for n in nodes], model, params))
        else:
            raise NetlistError(f"{where}: line not understood: {line}")
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current} has no .ends")
    return circuits


def flatten(circuits, cell, nets=None, prefix=""):
    """Transistors of a cell, its instances opened, inner nets named as the extractor names them."""
    if cell not in circuits:
        raise NetlistError(f"no subcircuit {cell}")
    ports, instances = circuits[cell]
    nets = nets or {port: port for port in ports}
    name = lambda net: nets.get(net, prefix + net)
    devices = []
    for instance, nodes, model, params in instances:
        if model in MOS:
            if len(nodes) != 4:
                raise NetlistError(f"{prefix}{instance}: a transistor needs four nodes")
            devices.append((prefix + instance, model, [name(n) for n in nodes], params))
        elif model in circuits:
            inner_ports = circuits[model][0]
            if len(inner_ports) != len(nodes):
                raise NetlistError(f"{prefix}{instance}: {len(nodes)} nodes for {len(inner_ports)} ports")
            mapping = {port: name(node) for port, node in zip(inner_ports, nodes)}
            devices += flatten(circuits, model, mapping, f"{prefix}{instance}_")
    return devices


def groups(devices):
    """Finger widths of every group of transistors that LVS would merge; shorted dummies left out."""
    found = defaultdict(list)
    for instance, model, (drain, gate, source, bulk), params in devices:
        if drain == gate == source:
            continue
        try:
            width, length = number(params["w"]), number(params["l"])
            fingers = int(round(number(params.get("ng", "1"))))
        except KeyError as missing:
            raise NetlistError(f"{instance}: no {missing.args[0]}")
        if fingers < 1 or width <= 0:
            raise NetlistError(f"{instance}: w={params['w']} ng={params.get('ng')}")
        key = (model, round(length * 1e9), gate, tuple(sorted((drain, source))), bulk)
        found[key] += [width / fingers] * fingers
    return {key: sorted(widths) for key, widths in found.items()}


def compare(schematic, extracted):
    """Lines that describe each difference in finger count or finger width; empty when they agree."""
    problems = []
    for key in sorted(set(schematic) | set(extracted)):
        model, length, gate, (drain, source), bulk = key
        label = f"{model} l={length}n gate {gate} between {drain} and {source}"
        ours, theirs = schematic.get(key, []), extracted.get(key, [])
        if len(ours) != len(theirs):
            problems.append(f"{label}: {len(ours)} fingers in the schematic, {len(theirs)} drawn")
            continue
        for a, b in zip(ours, theirs):
            if abs(a - b) > TOLERANCE * max(a, b):
                problems.append(f"{label}: finger {a * 1e6:g} um in the schematic, {b * 1e6:g} um drawn")
                break
    return problems


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"missing file: {path}")
    return path.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description="finger counts and widths, schematic against extracted")
    parser.add_argument("cell")
    parser.add_argument("extracted")
    parser.add_argument("schematic", nargs="+")
    args = parser.parse_args(argv)
    try:
        circuits = {}
        for path in args.schematic:
            circuits.update(parse(read(path), path))
        drawn = parse(read(args.extracted), args.extracted)
        ours = groups(flatten(circuits, args.cell.lower()))
        theirs = groups(flatten(drawn, args.cell.lower()))
        if not ours or not theirs:
            raise NetlistError("no transistors to compare")
    except NetlistError as error:
        print(f"fingers: error: {error}", file=sys.stderr)
        return 2
    problems = compare(ours, theirs)
    for line in problems:
        print(f"fingers: {line}")
    count = sum(len(widths) for widths in ours.values())
    verdict = "differ" if problems else "agree"
    print(f"fingers: {args.cell} {verdict}, {len(ours)} groups, {count} schematic fingers")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
