import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rawcapcount.clk_energy import EnergyError, read_liberty, read_netlist  # noqa: E402


def kit_port_orders(spice_path):
    text = Path(spice_path).read_text(errors="replace")
    text = re.sub(r"\n\+", " ", text)
    orders = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            orders[words[1]] = [word for word in words[2:] if "=" not in word]
    if not orders:
        raise EnergyError(f"{spice_path}: no .subckt lines")
    return orders


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def convert(json_path, liberty_path, spice_path, wire_ff):
    netlist = read_netlist(json_path)
    orders = kit_port_orders(spice_path)
    kinds = {kind for kind, _ in netlist.cells.values()}
    library = read_liberty(liberty_path, kinds)
    module = json.loads(Path(json_path).read_text())["modules"][netlist.name]

    # NET NAMES
    names, ports = {}, []
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise EnergyError(f"{port} bit {index} is tied to a constant")
            name = spice_name(port) + (str(index) if len(bits) > 1 else "")
            if bit in names:
                raise EnergyError(f"{port} shares a net with {names[bit]}, which SPICE cannot alias")
            names[bit] = name
            ports.append(name)
    for bit, entries in netlist.bit_names.items():
        if bit not in names:
            name, index = sorted(entries, key=lambda entry: len(entry[0]))[0]
            names[bit] = spice_name(name) + ("" if index is None else f"_{index}")

    # CELLS
    fanout = dict.fromkeys(names, 0)
    for bit in netlist.output_bits:
        fanout[bit] += 1
    lines = [f".subckt {netlist.name} VPWR VGND {' '.join(ports)}"]
    for instance, (kind, pins) in sorted(netlist.cells.items()):
        if kind not in orders:
            raise EnergyError(f"{kind} is not in {spice_path}")
        nodes = []
        for pin in orders[kind]:
            if pin in ("VPWR", "VPB"):
                nodes.append("VPWR")
            elif pin in ("VGND", "VNB"):
                nodes.append("VGND")
            elif pin in pins:
                nodes.append(names[pins[pin]])
                if library.cells[kind].pins[pin].direction == "input":
                    fanout[pins[pin]] += 1
            else:
                raise EnergyError(f"{instance}: kit pin {pin} of {kind} is not connected")
        lines.append(f"X{spice_name(instance)} {' '.join(nodes)} {kind}")

    # WIRE LOADS
    lines.append(f"* estimated wire loads, {wire_ff:g} fF per fanout")
    for bit, count in sorted(fanout.items(), key=lambda item: names[item[0]]):
        if count:
            lines.append(f"Cwire_{names[bit]} {names[bit]} VGND {wire_ff * count:g}f")
    lines.append(f".ends {netlist.name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--kit-spice", required=True)
    parser.add_argument("--wire-ff", type=float, default=1.0)
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        text = convert(arguments.json, arguments.liberty, arguments.kit_spice, arguments.wire_ff)
    except EnergyError as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
