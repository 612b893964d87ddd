import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class EnergyError(RuntimeError):
    """A netlist, Liberty file or VCD is missing, garbled or does not match the others."""


NOMINAL_SLEW_NS = 0.1          # input edge at which the power tables are read
WIRE_FF_PER_FANOUT = 1.0       # estimated wire load, as in the counter's SPICE netlist

PART_NAMES = ("output_internal", "clock_pins", "input_pins", "net_switching", "leakage")


# LIBERTY

@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


_LIBERTY_TOKEN = re.compile(r'"(?:\\.|[^"\\])*"|[(){}:;,]|[^\s(){}:;,"]+')


def _liberty_tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\r?\n", " ", text)
    tokens = []
    for line_number, line in enumerate(text.split("\n"), 1):
        for match in _LIBERTY_TOKEN.finditer(line):
            tokens.append((match.group(0), line_number))
    return tokens


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse_liberty(text, source="<liberty>"):
    tokens = _liberty_tokens(text)
    position = 0

    def fail(message):
        line = tokens[min(position, len(tokens) - 1)][1] if tokens else 0
        raise EnergyError(f"{source}:{line}: {message}")

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            fail("unexpected end of file")
        token = tokens[position][0]
        if expected is not None and token != expected:
            fail(f"expected {expected!r}, found {token!r}")
        position += 1
        return token

    def peek():
        return tokens[position][0] if position < len(tokens) else None

    def arguments():
        take("(")
        values = []
        while peek() != ")":
            token = take()
            if token != ",":
                values.append(_unquote(token))
        take(")")
        return values

    def statement(parent):
        name = take()
        if not re.match(r"[A-Za-z_]", name):
            fail(f"a statement cannot start with {name!r}")
        if peek() == ":":
            take(":")
            words = []
            while peek() not in (";", "}", None):
                words.append(_unquote(take()))
            if peek() == ";":
                take(";")
            if not words:
                fail(f"attribute {name} has no value")
            parent.attributes[name] = " ".join(words)
            return
        values = arguments()
        if peek() == "{":
            take("{")
            group = Group(name, values)
            while peek() != "}":
                if peek() is None:
                    fail(f"group {name} is not closed")
                statement(group)
            take("}")
            parent.groups.append(group)
        else:
            if peek() == ";":
                take(";")
            parent.complex.append((name, values))

    root = Group("file", [])
    while position < len(tokens):
        statement(root)
    libraries = root.children("library")
    if len(libraries) != 1:
        raise EnergyError(f"{source}: expected one library group, found {len(libraries)}")
    return libraries[0]


def _numbers(values, what):
    try:
        return np.array([float(word) for value in values for word in value.split(",") if word.strip()])
    except ValueError:
        raise EnergyError(f"{what}: a table entry is not a number") from None


def _unit_scale(text, units, what):
    match = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([A-Za-z]+)\s*", text)
    if not match or match.group(2).lower() not in units:
        raise EnergyError(f"{what}: unit {text!r} is not understood")
    return float(match.group(1) or 1.0) * units[match.group(2).lower()]


@dataclass
class PowerTable:
    slews: np.ndarray           # ns
    loads: np.ndarray           # pF, empty for an input pin
    values: np.ndarray          # pJ

    def energy(self, slew, load=0.0):
        table = self.values
        if table.size == 1:
            return float(table.reshape(-1)[0])
        if self.loads.size == 0:
            return float(np.interp(slew, self.slews, table.reshape(-1)))
        table = table.reshape(self.slews.size, self.loads.size)
        along_load = [np.interp(load, self.loads, row) for row in table]
        return float(np.interp(slew, self.slews, along_load))


@dataclass
class PinModel:
    direction: str
    capacitance: float = 0.0    # pF
    clock: bool = False
    rise: list = field(default_factory=list)
    fall: list = field(default_factory=list)

    def mean_energy(self, edge, slew, load=0.0):
        tables = self.rise if edge == "rise" else self.fall
        if not tables:
            return 0.0
        return float(np.mean([table.energy(slew, load) for table in tables]))


@dataclass
class CellModel:
    pins: dict
    leakage: float = 0.0        # nW


@dataclass
class Library:
    cells: dict
    voltage: float              # V
    slew_scale: float           # library time units per ns
    load_scale: float           # library capacitance units per pF
    energy_scale: float         # pJ per library energy unit


def _power_table(group, templates, source):
    template = templates.get(group.args[0] if group.args else "scalar", {})
    variables = [template.get("variable_1"), template.get("variable_2")]
    indices = {}
    for number in (1, 2):
        index = [values for name, values in group.complex if name == f"index_{number}"]
        indices[number] = _numbers(index[0], source) if index else template.get(f"index_{number}", np.array([]))
    values = [values for name, values in group.complex if name == "values"]
    if not values:
        raise EnergyError(f"{source}: power table without values")
    table = _numbers(values[0], source)
    slews, loads = np.array([]), np.array([])
    for number, variable in zip((1, 2), variables):
        if variable in ("input_transition_time", "input_net_transition"):
            slews = indices[number]
        elif variable == "total_output_net_capacitance":
            loads = indices[number]
        elif variable is not None:
            raise EnergyError(f"{source}: power table variable {variable} is not handled")
    expected = max(slews.size, 1) * max(loads.size, 1)
    if table.size != expected and table.size != 1:
        raise EnergyError(f"{source}: power table has {table.size} values, expected {expected}")
    return PowerTable(slews, loads, table)


def read_liberty(path, cell_names=None):
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"{path}: no such Liberty file")
    library = parse_liberty(path.read_text(errors="replace"), str(path))

    # UNITS
    attributes = library.attributes
    time_ns = _unit_scale(attributes.get("time_unit", "1ns"), {"ns": 1.0, "ps": 1e-3, "us": 1e3}, path)
    capacitive = [values for name, values in library.complex if name == "capacitive_load_unit"]
    if not capacitive:
        raise EnergyError(f"{path}: no capacitive_load_unit")
    load_pf = float(capacitive[0][0]) * {"pf": 1.0, "ff": 1e-3}.get(capacitive[0][1].lower(), math.nan)
    if not math.isfinite(load_pf):
        raise EnergyError(f"{path}: capacitive_load_unit {capacitive[0]} is not understood")
    voltage_v = _unit_scale(attributes.get("voltage_unit", "1V"), {"v": 1.0, "mv": 1e-3}, path)
    leakage_nw = _unit_scale(attributes.get("leakage_power_unit", "1nW"),
                             {"nw": 1.0, "pw": 1e-3, "uw": 1e3, "mw": 1e6}, path)

    # NOMINAL SUPPLY
    voltage = attributes.get("nom_voltage")
    if voltage is None:
        conditions = {group.args[0]: group for group in library.children("operating_conditions")}
        default = conditions.get(attributes.get("default_operating_conditions", ""))
        if default is None or "voltage" not in default.attributes:
            raise EnergyError(f"{path}: no nom_voltage and no default operating voltage")
        voltage = default.attributes["voltage"]

    templates = {"scalar": {}}
    for group in library.children("power_lut_template"):
        entry = dict(group.attributes)
        for name, values in group.complex:
            if name.startswith("index_"):
                entry[name] = _numbers(values, str(path))
        templates[group.args[0]] = entry

    cells = {}
    for cell in library.children("cell"):
        name = cell.args[0]
        if cell_names is not None and name not in cell_names:
            continue
        pins = {}
        for pin in cell.children("pin"):
            model = PinModel(pin.attributes.get("direction", ""),
                             float(pin.attributes.get("capacitance", 0.0)) * load_pf,
                             pin.attributes.get("clock", "false") == "true")
            for power in pin.children("internal_power"):
                for edge in ("rise", "fall"):
                    for group in power.children(f"{edge}_power"):
                        table = _power_table(group, templates, f"{path}: {name}/{pin.args[0]}")
                        # A scalar zero marks an arc that cannot make this edge (reset raising Q)
                        if table.values.size == 1 and table.values[0] == 0.0:
                            continue
                        getattr(model, edge).append(table)
            pins[pin.args[0]] = model
        cells[name] = CellModel(pins, float(cell.attributes.get("cell_leakage_power", 0.0)) * leakage_nw)
    if cell_names is not None and set(cell_names) - set(cells):
        raise EnergyError(f"{path}: no cell {', '.join(sorted(set(cell_names) - set(cells)))}")

    return Library(cells, float(voltage) * voltage_v, 1.0 / time_ns, 1.0 / load_pf, load_pf * voltage_v ** 2)


# NETLIST

@dataclass
class Netlist:
    name: str
    cells: dict                 # instance -> (type, {pin: bit})
    bit_names: dict             # bit -> list of (name, index)
    output_bits: set


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"{path}: no such netlist")
    try:
        design = json.loads(path.read_text())
        modules = design["modules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise EnergyError(f"{path}: not a Yosys JSON netlist ({error})") from None
    tops = [name for name, module in modules.items() if str(module.get("attributes", {}).get("top", "0")).strip("0") != ""]
    if len(tops) != 1:
        tops = [name for name, module in modules.items() if module.get("cells")]
    if len(tops) != 1:
        raise EnergyError(f"{path}: cannot tell the top module among {', '.join(modules)}")
    module = modules[tops[0]]

    cells = {}
    for instance, cell in module.get("cells", {}).items():
        pins = {}
        for pin, bits in cell.get("connections", {}).items():
            if len(bits) != 1:
                raise EnergyError(f"{path}: {instance} pin {pin} is not one bit")
            pins[pin] = bits[0]
        cells[instance] = (cell["type"], pins)

    bit_names = {}
    for name, net in module.get("netnames", {}).items():
        offset = int(net.get("offset", 0))
        upto = bool(net.get("upto", 0))
        width = len(net["bits"])
        for position, bit in enumerate(net["bits"]):
            if isinstance(bit, int):
                index = offset + (width - 1 - position if upto else position)
                bit_names.setdefault(bit, []).append((name, index if width > 1 or offset else None))
    output_bits = {bit for port in module.get("ports", {}).values()
                   if port["direction"] == "output" for bit in port["bits"] if isinstance(bit, int)}
    return Netlist(tops[0], cells, bit_names, output_bits)


# VCD

_UNITS_S = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


@dataclass
class Trace:
    initial: str
    times: np.ndarray
    values: list


def _clean_name(name):
    name = name.strip()
    return name[1:] if name.startswith("\\") else name


def read_vcd(path):
    """Scalar and vector changes of a VCD, as {scope path: {name: (code, width, lsb)}} and changes by code."""
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"{path}: no such VCD")
    words = path.read_text(errors="replace").split()
    scopes, stack, timescale = {}, [], None
    position = 0

    def section():
        nonlocal position
        start = position
        while position < len(words) and words[position] != "$end":
            position += 1
        if position >= len(words):
            raise EnergyError(f"{path}: {words[start - 1]} is not closed by $end")
        position += 1
        return words[start:position - 1]

    while True:
        if position >= len(words):
            raise EnergyError(f"{path}: no $enddefinitions")
        keyword = words[position]
        position += 1
        if keyword == "$enddefinitions":
            section()
            break
        body = section()
        if keyword == "$timescale":
            match = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", "".join(body))
            if not match:
                raise EnergyError(f"{path}: timescale {' '.join(body)!r} is not understood")
            timescale = int(match.group(1)) * _UNITS_S[match.group(2)]
        elif keyword == "$scope":
            if len(body) < 2:
                raise EnergyError(f"{path}: garbled $scope")
            stack.append(_clean_name(body[1]))
        elif keyword == "$upscope":
            if not stack:
                raise EnergyError(f"{path}: $upscope without $scope")
            stack.pop()
        elif keyword == "$var":
            if len(body) < 4:
                raise EnergyError(f"{path}: garbled $var {' '.join(body)}")
            try:
                width = int(body[1])
            except ValueError:
                raise EnergyError(f"{path}: $var width {body[1]!r} is not a number") from None
            name = _clean_name(body[3])
            lsb = 0
            rest = "".join(body[4:])
            match = re.fullmatch(r"\[(-?\d+)(?::(-?\d+))?\]", rest)
            if match:
                lsb = int(match.group(2) if match.group(2) is not None else match.group(1))
                if match.group(2) is None:
                    name = f"{name}[{match.group(1)}]"
                    lsb = 0
            elif rest:
                raise EnergyError(f"{path}: garbled $var range {rest!r}")
            scopes.setdefault(".".join(stack), {})[name] = (body[2], width, lsb)
        elif not keyword.startswith("$"):
            raise EnergyError(f"{path}: {keyword!r} in the header")
    if timescale is None:
        raise EnergyError(f"{path}: no $timescale")
    if not scopes:
        raise EnergyError(f"{path}: no variables")

    widths = {code: width for variables in scopes.values() for code, width, _ in variables.values()}
    changes = {code: [] for code in widths}
    time = None
    while position < len(words):
        word = words[position]
        position += 1
        if word.startswith("#"):
            try:
                now = int(word[1:])
            except ValueError:
                raise EnergyError(f"{path}: time {word!r} is not a number") from None
            if time is not None and now < time:
                raise EnergyError(f"{path}: time runs backwards at {word}")
            time = now
            continue
        if word in ("$dumpvars", "$dumpon", "$dumpoff", "$dumpall", "$end"):
            continue
        if word.startswith("$comment"):
            section()
            continue
        if word[0] in "bBrR":
            if position >= len(words):
                raise EnergyError(f"{path}: vector value {word!r} without a code")
            value, code = word[1:].lower(), words[position]
            position += 1
            if word[0] in "rR":
                continue
        elif word[0] in "01xXzZ":
            value, code = word[0].lower(), word[1:]
        else:
            raise EnergyError(f"{path}: {word!r} is not a value change")
        if code not in changes:
            raise EnergyError(f"{path}: change of undeclared code {code!r}")
        if time is None:
            raise EnergyError(f"{path}: value change before the first time")
        if not re.fullmatch(r"[01xz]+", value):
            raise EnergyError(f"{path}: value {value!r} is garbled")
        width = widths[code]
        if len(value) < width:
            value = (value[0] if value[0] in "xz" else "0") * (width - len(value)) + value
        changes[code].append((time * timescale, value[-width:]))
    if time is None:
        raise EnergyError(f"{path}: no value changes")
    return scopes, changes


def bit_toggles(events, bit, t_from, t_to):
    """Rises and falls of one bit (index from the right) after t_from and up to t_to."""
    last, rises, falls = None, 0, 0
    for time, value in events:
        level = value[-1 - bit]
        if level not in "01":
            continue
        if time <= t_from or last is None:
            last = level
            continue
        if time > t_to:
            break
        if level != last:
            if level == "1":
                rises += 1
            else:
                falls += 1
            last = level
    return rises, falls


# ESTIMATE

def _find_scope(scopes, netlist, scope):
    names = {name for entries in netlist.bit_names.values() for name, _ in entries}
    if scope is not None:
        if scope not in scopes:
            raise EnergyError(f"no VCD scope {scope}; there are {', '.join(sorted(scopes))}")
        return scope
    best = max(scopes, key=lambda path: len(names & set(scopes[path])))
    if not names & set(scopes[best]):
        raise EnergyError(f"no VCD scope holds the nets of {netlist.name}")
    return best


def _locate(variables, name, index):
    """VCD code and bit position of one netlist bit, or None."""
    if name in variables:
        code, width, lsb = variables[name]
        position = 0 if index is None else index - lsb
        if not 0 <= position < width:
            raise EnergyError(f"net {name}[{index}] is outside its VCD variable")
        return code, position
    if index is not None and f"{name}[{index}]" in variables:
        return variables[f"{name}[{index}]"][0], 0
    return None


def estimate(netlist, library, scopes, changes, t_from, t_to, scope=None,
             slew_ns=NOMINAL_SLEW_NS, wire_ff=WIRE_FF_PER_FANOUT, vdd=None):
    if not t_from < t_to:
        raise EnergyError(f"the window runs from {t_from:g} s to {t_to:g} s: from must come before to")
    vdd = library.voltage if vdd is None else vdd
    slew = slew_ns * library.slew_scale
    variables = scopes[_find_scope(scopes, netlist, scope)]

    # LOADS
    sinks, drivers = {}, {}
    for instance, (kind, pins) in netlist.cells.items():
        if kind not in library.cells:
            raise EnergyError(f"{instance}: cell {kind} is not in the Liberty file")
        for pin, bit in pins.items():
            model = library.cells[kind].pins.get(pin)
            if model is None:
                raise EnergyError(f"{instance}: {kind} has no pin {pin}")
            if model.direction == "input":
                sinks.setdefault(bit, []).append(model)
            elif model.direction == "output":
                drivers[bit] = (instance, kind, pin)
            else:
                raise EnergyError(f"{instance}: pin {pin} of {kind} is {model.direction or 'without direction'}")
    nets = set(sinks) | set(drivers)

    # TOGGLES
    toggles = {}
    for bit in sorted(nets):
        for name, index in netlist.bit_names.get(bit, []):
            found = _locate(variables, name, index)
            if found is not None:
                code, position = found
                toggles[bit] = bit_toggles(changes[code], position, t_from, t_to)
                break
        else:
            names = [name for name, _ in netlist.bit_names.get(bit, [])] or [f"bit {bit}"]
            raise EnergyError(f"net {names[0]} of {netlist.name} is not in the VCD")

    parts = dict.fromkeys(PART_NAMES, 0.0)
    per_type = {}

    def charge(part, kind, energy):
        parts[part] += energy
        per_type[kind] = per_type.get(kind, 0.0) + energy

    pin_load = {bit: sum(model.capacitance for model in sinks.get(bit, [])) for bit in nets}
    for instance, (kind, pins) in netlist.cells.items():
        cell = library.cells[kind]
        for pin, bit in pins.items():
            model = cell.pins[pin]
            rises, falls = toggles[bit]
            load = pin_load[bit] * library.load_scale
            energy = (rises * model.mean_energy("rise", slew, load)
                      + falls * model.mean_energy("fall", slew, load)) * library.energy_scale
            if model.direction == "output":
                charge("output_internal", kind, energy)
            elif model.clock:
                charge("clock_pins", kind, energy)
            else:
                charge("input_pins", kind, energy)
        charge("leakage", kind, cell.leakage * 1e-9 * (t_to - t_from) * 1e12)

    for bit in nets:
        fanout = len(sinks.get(bit, [])) + (bit in netlist.output_bits)
        capacitance_pf = pin_load[bit] + wire_ff * 1e-3 * fanout
        rises, falls = toggles[bit]
        parts["net_switching"] += 0.5 * capacitance_pf * vdd ** 2 * (rises + falls)

    return {"total_pj": sum(parts.values()), "parts_pj": parts, "cell_types_pj": per_type,
            "toggles": sum(rises + falls for rises, falls in toggles.values())}


# COMMAND LINE

_SUFFIXES = {"": 1.0, "s": 1.0, "ms": 1e-3, "m": 1e-3, "us": 1e-6, "u": 1e-6, "ns": 1e-9, "n": 1e-9,
             "ps": 1e-12, "p": 1e-12, "fs": 1e-15, "f": 1e-15}


def parse_time(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([a-zA-Z]*)\s*", text)
    if not match or match.group(2).lower() not in _SUFFIXES:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time (for example 2.5u or 2.5e-6)")
    return float(match.group(1)) * _SUFFIXES[match.group(2).lower()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rawcapcount.clk_energy")
    parser.add_argument("--netlist", required=True, help="Yosys JSON netlist of the clk domain")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--vcd", required=True)
    parser.add_argument("--from", dest="t_from", required=True, type=parse_time)
    parser.add_argument("--to", dest="t_to", required=True, type=parse_time)
    parser.add_argument("--scope", help="VCD scope of the netlist (found from its net names if not given)")
    parser.add_argument("--slew-ns", type=float, default=NOMINAL_SLEW_NS)
    parser.add_argument("--wire-ff", type=float, default=WIRE_FF_PER_FANOUT, help="wire load per fanout")
    parser.add_argument("--vdd", type=float, help="supply for net switching (the Liberty nominal if not given)")
    arguments = parser.parse_args(argv)
    try:
        netlist = read_netlist(arguments.netlist)
        kinds = {kind for kind, _ in netlist.cells.values()}
        library = read_liberty(arguments.liberty, kinds)
        scopes, changes = read_vcd(arguments.vcd)
        result = estimate(netlist, library, scopes, changes, arguments.t_from, arguments.t_to,
                          arguments.scope, arguments.slew_ns, arguments.wire_ff, arguments.vdd)
    except EnergyError as error:
        print(f"clk_energy: {error}", file=sys.stderr)
        return 1
    print(f"e_clk_domain_pj = {result['total_pj']:.4f}")
    for part, energy in result["parts_pj"].items():
        print(f"e_clk_{part}_pj = {energy:.4f}")
    print(f"clk_domain_toggles = {result['toggles']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
