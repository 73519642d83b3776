"""Flatten a deck's instances and simulate exact parallel copies once, at m times their count."""

import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

# elements the merge understands; any other element keeps its subcircuit whole
MERGED_KINDS = "nrc"
GROUND = "0"
INCLUDE = re.compile(r"(?i)^\.(include|inc)\s+(\"[^\"]*\"|'[^']*'|\S+)")
# parameters that give a device its own value, so it is never a copy of another
OWN_VALUE = re.compile(r"(?i)^(delvtrand|delvto|offset|seed)$")
HIERARCHICAL = re.compile(r"(?i)(?<![\w.])([a-z]\.)?(x[\w]*(?:\.[\w]+)+)")


class NetlistError(ValueError):
    pass


def tokens(line):
    """Split a SPICE line on white space, keeping {expressions} and quoted strings whole."""
    found, current, depth, quote = [], "", 0, None
    for char in line:
        if quote:
            current += char
            if char == quote:
                quote = None
        elif char in "'\"":
            current += char
            quote = char
        elif char == "{":
            depth += 1
            current += char
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"unbalanced braces in: {line}")
            current += char
        elif char.isspace() and depth == 0:
            if current:
                found.append(current)
            current = ""
        else:
            current += char
    if depth or quote:
        raise NetlistError(f"unbalanced braces or quotes in: {line}")
    if current:
        found.append(current)
    return found


def logical_lines(text):
    """Lines with continuations joined; comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation with nothing before it: {raw}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


@dataclass
class Subcircuit:
    name: str
    pins: list
    lines: list = field(default_factory=list)
    flat: bool = True


def read_subcircuits(text, base, found=None, seen=None):
    """Every .subckt of a deck and of the files it includes, by lower-case name."""
    found = {} if found is None else found
    seen = set() if seen is None else seen
    current = None
    for line in logical_lines(text):
        lowered = line.lower()
        include = INCLUDE.match(line)
        if include and current is None:
            path = Path(include[2].strip("\"'"))
            path = path if path.is_absolute() else Path(base) / path
            if not path.is_file():
                raise NetlistError(f"{path} is included but missing")
            path = path.resolve()
            if path not in seen:
                seen.add(path)
                read_subcircuits(path.read_text(errors="replace"), path.parent, found, seen)
            continue
        if lowered.startswith(".subckt"):
            words = tokens(lowered)
            if current is not None or len(words) < 2:
                raise NetlistError(f"a nested or unnamed subcircuit: {line}")
            pins = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = Subcircuit(words[1], pins)
            # subcircuit parameters would have to be substituted into every copy
            current.flat = len(pins) == len(words) - 2
            continue
        if lowered.startswith(".ends"):
            if current is None:
                raise NetlistError(f".ends without .subckt: {line}")
            found.setdefault(current.name, current)
            current = None
            continue
        if current is not None:
            current.lines.append(line)
            kind = lowered[0]
            if kind == "." or kind not in MERGED_KINDS + "x" or (kind == "x" and "=" in line):
                current.flat = False
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return found


@dataclass
class Device:
    name: str
    kind: str
    nodes: list
    value: str
    parameters: dict
    multiplier: float
    mergeable: bool
    text: str = ""

    def line(self, nodes, multiplier):
        words = [self.name] + nodes + ([self.value] if self.value else [])
        words += [f"{key}={value}" for key, value in self.parameters.items()]
        if multiplier != 1:
            words.append(f"m={multiplier:g}")
        return " ".join(words)


def parse_device(line, prefix, net):
    """One N, R or C line inside an instance, its nets renamed by net()."""
    words = tokens(line)
    name = words[0].lower()
    kind = name[0]
    positional = [word for word in words[1:] if "=" not in word]
    named = [word for word in words[1:] if "=" in word]
    if any("=" in word for word in words[1:1 + len(positional)]) or words[1:1 + len(positional)] != positional:
        raise NetlistError(f"a parameter before a node in: {line}")
    if kind == "n":
        if len(positional) < 2:
            raise NetlistError(f"a device without nodes or model: {line}")
        nodes, value = positional[:-1], positional[-1].lower()
    else:
        if len(positional) not in (2, 3):
            raise NetlistError(f"an element needs two nodes and a value: {line}")
        nodes, value = positional[:2], (positional[2] if len(positional) == 3 else "")
    parameters, multiplier = {}, 1.0
    for word in named:
        key, _, setting = word.partition("=")
        if not key or not setting:
            raise NetlistError(f"a garbled parameter {word!r} in: {line}")
        if key.lower() == "m":
            try:
                multiplier = float(setting)
            except ValueError:
                raise NetlistError(f"a multiplier that is not a number in: {line}") from None
        else:
            parameters[key.lower()] = setting
    own = any(OWN_VALUE.match(key) for key in parameters)
    return Device(f"{kind}.{prefix}.{name}", kind, [net(node) for node in nodes], value, parameters, multiplier,
                  not own)


class Flattener:
    def __init__(self, subcircuits):
        self.subcircuits = subcircuits
        self.devices = []
        self.internal = []

    def expand(self, words, prefix, mapping):
        """Expand one instance: its pins from mapping, its own nets as prefix.net."""
        cell = self.subcircuits[words[-1].lower()]
        nodes = [mapping(node) for node in words[1:-1]]
        if len(nodes) != len(cell.pins):
            raise NetlistError(f"{prefix} has {len(nodes)} nodes where {cell.name} has {len(cell.pins)} pins")
        pins = dict(zip(cell.pins, nodes))

        def net(node):
            node = node.lower()
            if node == GROUND:
                return GROUND
            if node in pins:
                return pins[node]
            local = f"{prefix}.{node}"
            if local not in self.known:
                self.known.add(local)
                self.internal.append(local)
            return local

        for line in cell.lines:
            kind = line[0].lower()
            if kind == "x":
                inner = tokens(line)
                name = inner[0].lower()
                target = self.subcircuits.get(inner[-1].lower())
                if target is None:
                    raise NetlistError(f"{cell.name} instances an undefined subcircuit: {line}")
                if any("=" in word for word in inner):
                    raise NetlistError(f"instance parameters are not flattened: {line}")
                if target.flat:
                    self.expand(inner, f"{prefix}.{name}", net)
                else:
                    # kept whole, and never a copy: its nets are the instance's own
                    self.devices.append(Device(f"{prefix}.{name}", "x", [net(node) for node in inner[1:-1]],
                                               inner[-1].lower(), {}, 1.0, False))
            else:
                self.devices.append(parse_device(line, prefix, net))

    def run(self, top_instances):
        self.known = set()
        for words in top_instances:
            self.expand(words, words[0].lower(), lambda node: node.lower())
        return self


def refine(devices, internal, protected):
    """Coarsest equitable partition of the internal nets: (net class, device class) as dicts.

    Nets that a deck reads by name and every net outside an instance start in classes of
    their own. A device that may not merge has a class of its own.
    """
    net_class = {net: (0 if net not in protected else ("own", net)) for net in internal}
    base = []
    for index, device in enumerate(devices):
        if device.mergeable:
            base.append((device.kind, device.value, tuple(sorted(device.parameters.items())), device.multiplier))
        else:
            base.append(("own", index))
    incident = {net: [] for net in internal}
    for index, device in enumerate(devices):
        for position, node in enumerate(device.nodes):
            if node in incident:
                incident[node].append((index, position))

    def colour(node):
        return net_class.get(node, ("outside", node))

    count = None
    while True:
        device_class = [(base[index], tuple(colour(node) for node in device.nodes))
                        for index, device in enumerate(devices)]
        labels = {key: number for number, key in enumerate(sorted(set(device_class), key=repr))}
        device_class = [labels[key] for key in device_class]
        signature = {net: (net_class[net], tuple(sorted(Counter((device_class[index], position)
                                                                for index, position in incident[net]).items())))
                     for net in internal}
        numbers = {key: number for number, key in enumerate(sorted(set(signature.values()), key=repr))}
        net_class = {net: numbers[signature[net]] for net in internal}
        classes = len(numbers)
        if classes == count:
            return net_class, device_class
        count = classes


def partition(devices, internal, protected):
    """Refine, then give every net of a class whose members one device joins a class of its own.

    Two nets of one class that a single device connects are the two sides of a symmetric
    circuit, such as a latch, whose copies must not be solved as one node.
    """
    protected = set(protected)
    while True:
        net_class, device_class = refine(devices, internal, protected)
        members = Counter(net_class.values())
        joined = set()
        for device in devices:
            seen = {}
            for node in device.nodes:
                group = net_class.get(node)
                if group is None or members[group] < 2 or node in protected:
                    continue
                if group in seen and seen[group] != node:
                    joined.add(group)
                seen.setdefault(group, node)
        if not joined:
            return net_class, device_class
        protected |= {net for net in internal if net_class[net] in joined}


@dataclass
class Merged:
    """The deck, and its N, R and C elements inside the flattened instances, in the design and as simulated."""
    text: str
    devices: int
    simulated: int
    transistors: int = 0
    transistors_simulated: int = 0


def referenced(lines):
    """Hierarchical nets and devices that the deck's own lines read by name."""
    names = set()
    for line in lines:
        for match in HIERARCHICAL.finditer(line.lower()):
            names.add((match[1] or "") + match[2])
    return names


def _top_lines(deck):
    """Logical lines of the deck after its title, each with whether it lies inside a control block."""
    control = False
    for line in logical_lines("\n".join(deck.splitlines()[1:])):
        lowered = line.lower()
        if lowered.startswith(".control"):
            control = True
        yield line, control
        if lowered.startswith(".endc"):
            control = False


def merge(deck, base, copies=True):
    """The deck with every instance of a plain subcircuit flattened and exact parallel copies merged."""
    subcircuits = read_subcircuits(deck, base)
    top, keep, depth = [], [], 0
    lines = list(_top_lines(deck))
    flattened = []
    for line, control in lines:
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            depth += 1
        elif lowered.startswith(".ends"):
            depth -= 1
        elif depth == 0 and not control and lowered[0] == "x":
            words = tokens(line)
            cell = subcircuits.get(words[-1].lower())
            if cell is not None and cell.flat and not any("=" in word for word in words):
                top.append(words)
                flattened.append(True)
                continue
        keep.append(line)
        flattened.append(False)
    if not top:
        return Merged(deck, 0, 0)

    flat = Flattener(subcircuits).run(top)
    names = referenced(keep)
    protected = {net for net in flat.internal if net in names}
    for device in flat.devices:
        if device.name in names:
            device.mergeable = False
    if copies:
        net_class, device_class = partition(flat.devices, flat.internal, protected)
    else:
        net_class = {net: number for number, net in enumerate(flat.internal)}
        device_class = list(range(len(flat.devices)))

    representative = {}
    for net in flat.internal:
        representative.setdefault(net_class[net], net)

    def node(net):
        return representative[net_class[net]] if net in net_class else net

    groups = {}
    for index, device in enumerate(flat.devices):
        groups.setdefault(device_class[index], []).append(device)
    merged = [f"* {len(flat.devices)} elements of {len(top)} instances, parallel copies merged into {len(groups)}"]
    for members in groups.values():
        first = members[0]
        merged.append(first.line([node(net) for net in first.nodes], sum(member.multiplier for member in members)))

    out = [deck.splitlines()[0]]
    for (line, _), expanded in zip(lines, flattened):
        if expanded:
            out += merged
            merged = []
        else:
            out.append(line)
    elements = sum(device.kind != "x" for device in flat.devices)
    distinct = sum(members[0].kind != "x" for members in groups.values())
    transistors = sum(device.kind == "n" for device in flat.devices)
    distinct_transistors = sum(members[0].kind == "n" for members in groups.values())
    return Merged("\n".join(out) + "\n", elements, distinct, transistors, distinct_transistors)
