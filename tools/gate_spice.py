"""SPICE netlist of the routed counter: its structural Verilog on the kit's standard-cell subcircuits.

    python3 tools/gate_spice.py NETLIST.v CELLS.spice OUT.spice [--spef FILE] [--models FILE ...]

NETLIST.v is the flow's final netlist (ORFS 6_final.v, which holds no fill).
CELLS.spice is the kit's sg13g2_stdcell.spice: the subcircuit of every cell
that the netlist uses is copied from it, except cells with no devices. The
devices in those subcircuits must be defined in the --models files, the kit's
model files that signoff's header loads. With --spef, each net gets its
routed wire capacitance (the SPEF's total for the net) as one capacitor to VSS.
"""
import argparse
import re
import sys
from pathlib import Path

TOP = "pap_counter"
# the pins of bench/cosim/pap_counter_cosim.inc, in order; CODE[k] becomes CODEk
PINS = ["TCLK", "TRST_N", "BIT", *(f"CODE{k}" for k in range(7)), "VALID", "VDD", "VSS"]
SUPPLIES = ("VDD", "VSS")


class SpiceError(Exception):
    pass


# VERILOG

TOKEN = re.compile(r"""
    (?P<space>\s+) | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<number>\d+'[bBdDhHoO][0-9a-fA-FxXzZ_]+)
  | (?P<word>[A-Za-z_][A-Za-z0-9_$]*) | (?P<integer>\d+)
  | (?P<mark>[()\[\]{},;.:=])
""", re.X | re.S)


def tokens(text):
    at = 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            line = text.count("\n", 0, at) + 1
            raise SpiceError(f"line {line}: can't read {text[at:at + 20]!r}")
        at = match.end()
        if match.lastgroup not in ("space", "comment"):
            yield match.group()  # an escaped name keeps its backslash, so \a[0] is not bit 0 of a


def statements(text):
    """Each statement as a list of tokens, without its semicolon."""
    current = []
    for word in tokens(text):
        if word == ";":
            yield current
            current = []
        elif word in ("endmodule",):
            if current:
                raise SpiceError(f"statement without a semicolon before endmodule: {' '.join(current)}")
            yield [word]
        else:
            current.append(word)
    if current:
        raise SpiceError(f"statement without a semicolon at the end: {' '.join(current)}")


def net_of(words, start):
    """A net reference at words[start]: NAME, NAME[N] or a 1-bit constant. Returns (net, next index)."""
    name = words[start]
    if re.fullmatch(r"1'[bB][01]", name):
        return ("VDD" if name.endswith("1") else "VSS"), start + 1
    if not re.fullmatch(r"[A-Za-z_\\]\S*", name):
        raise SpiceError(f"not a net: {name!r}")
    if words[start + 1:start + 2] == ["["]:
        if len(words) < start + 4 or not words[start + 2].isdigit() or words[start + 3] != "]":
            raise SpiceError(f"bad bit select after {name}")
        return f"{name}[{words[start + 2]}]", start + 4
    return name, start + 1


def read_verilog(text, top=TOP):
    """Ports {bit name: direction} and instances [(cell, instance, {pin: net or None})] of module top."""
    ports, instances, inside, found = {}, [], False, False
    for words in statements(text):
        if not words:
            continue
        if words[0] == "module":
            inside = len(words) > 1 and words[1] == top
            found |= inside
            continue
        if words[0] == "endmodule" or not inside:
            inside = inside and words[0] != "endmodule"
            continue
        if words[0] in ("input", "output", "inout"):
            direction, rest = words[0], words[1:]
            width = [0]
            if rest[:1] == ["["]:
                if len(rest) < 5 or rest[2] != ":" or rest[4] != "]":
                    raise SpiceError(f"bad range in {' '.join(words)}")
                high, low = int(rest[1]), int(rest[3])
                width, rest = list(range(min(high, low), max(high, low) + 1)), rest[5:]
            for name in (word for word in rest if word != ","):
                for bit in width:
                    ports[f"{name}[{bit}]" if words[1] == "[" else name] = direction
        elif words[0] in ("wire", "supply0", "supply1", "tri"):
            continue
        elif words[0] == "assign":
            raise SpiceError(f"an assign ({' '.join(words)}) is not a cell; write the netlist without it")
        else:
            instances.append(read_instance(words))
    if not found:
        raise SpiceError(f"no module {top}")
    return ports, instances


def read_instance(words):
    if len(words) < 4 or words[2] != "(" or words[-1] != ")":
        raise SpiceError(f"not a cell instance: {' '.join(words[:6])}")
    cell, name, pins, at = words[0], words[1], {}, 3
    while at < len(words) - 1:
        if words[at] == ",":
            at += 1
            continue
        if words[at] != "." or words[at + 2] != "(":
            raise SpiceError(f"{name}: only named pins (.PIN(net)) are read, found {words[at]!r}")
        pin, at = words[at + 1], at + 3
        if words[at] == ")":
            pins[pin], at = None, at + 1
            continue
        pins[pin], at = net_of(words, at)
        if words[at] != ")":
            raise SpiceError(f"{name}.{pin}: one net per pin, found {words[at]!r}")
        at += 1
    return cell, name, pins


# SPICE CELLS

def read_cells(text):
    """{cell name: (pins, text of .subckt to .ends, device models)} of a SPICE library."""
    cells = {}
    lines = text.splitlines()
    at = 0
    while at < len(lines):
        words = lines[at].split()
        if words and words[0].lower() == ".subckt":
            start, models = at, []
            name, pins = words[1], [word for word in words[2:] if "=" not in word]
            while True:
                at += 1
                if at >= len(lines):
                    raise SpiceError(f".subckt {name} has no .ends")
                line = lines[at].split()
                if line and line[0].lower() == ".ends":
                    break
                if line and line[0][0] in "XxMmDdQq":
                    models.append([word for word in line[1:] if "=" not in word][-1])
                elif line and line[0][0] in "RrCcLl":
                    models.append("")  # an ideal element needs no model
            cells[name] = (pins, "\n".join(lines[start:at + 1]), models)
        at += 1
    return cells


def model_names(paths):
    """Names of the .subckt and .model definitions in the model files, in lower case."""
    names = set()
    for path in paths:
        text = Path(path).read_text(errors="replace")
        names |= {name.lower() for name in re.findall(r"(?im)^\s*\.(?:subckt|model)\s+(\S+)", text)}
    return names


# SPEF

UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


def read_spef(text):
    """{net as the netlist names it: total capacitance in farads} from a SPEF file's *D_NET lines."""
    unit = re.findall(r"(?m)^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text)
    if len(unit) != 1 or unit[0][1].upper() not in UNITS:
        raise SpiceError("the SPEF has no *C_UNIT that can be read")
    scale = float(unit[0][0]) * UNITS[unit[0][1].upper()]
    section = re.search(r"(?ms)^\*NAME_MAP\s*$(.*?)(?=^\*(?:PORTS|POWER_NETS|GROUND_NETS|D_NET)\b|\Z)", text)
    names = dict(re.findall(r"(?m)^(\*\d+)\s+(\S+)\s*$", section[1])) if section else {}
    caps = {}
    for name, total in re.findall(r"(?m)^\*D_NET\s+(\S+)\s+(\S+)", text):
        name = names.get(name, name)
        # an escaped character (release_sync\[0\]) marks a name that the netlist escapes as a whole
        net = "\\" + re.sub(r"\\(.)", r"\1", name) if "\\" in name else name
        try:
            value = float(total)
        except ValueError:
            raise SpiceError(f"the SPEF gives {name} the capacitance {total!r}") from None
        if not value >= 0:
            raise SpiceError(f"the SPEF gives {name} the capacitance {total!r}")
        caps[net] = value * scale
    if not caps:
        raise SpiceError("the SPEF has no *D_NET")
    return caps


# NETLIST

def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def write_spice(ports, instances, cells, models=None, source="the routed netlist", wires=None):
    """The .subckt pap_counter text and the cells' subcircuits after it."""
    expected = {"TCLK": "input", "TRST_N": "input", "BIT": "input", "VALID": "output",
                **{f"CODE[{k}]": "output" for k in range(7)}}
    if ports != expected:
        raise SpiceError(f"ports {sorted(ports.items())} are not pap_counter's {sorted(expected.items())}")

    nodes, taken = {}, {pin.lower() for pin in PINS}
    for port in ports:
        nodes[port] = port.replace("[", "").replace("]", "")

    def node(net):
        if net in SUPPLIES:
            return net
        if net not in nodes:
            base = spice_name(net)
            fresh, n = base, 1
            while fresh.lower() in taken:  # ngspice's names ignore case
                fresh, n = f"{base}_{n}", n + 1
            taken.add(fresh.lower())
            nodes[net] = fresh
        return nodes[net]

    lines, used, names, spare = [], {}, set(), 0
    for cell, name, pins in instances:
        if cell not in cells:
            raise SpiceError(f"{name} is a {cell}, which the cell library does not define")
        cell_pins, _, devices = cells[cell]
        unknown = set(pins) - set(cell_pins)
        if unknown:
            raise SpiceError(f"{name} ({cell}) has no pin {', '.join(sorted(unknown))}")
        if not devices:
            continue  # fill: no devices
        used[cell] = True
        nets = []
        for pin in cell_pins:
            if pins.get(pin) is not None:
                nets.append(node(pins[pin]))
            elif pin in SUPPLIES:
                nets.append(pin)
            else:
                spare += 1
                nets.append(node(f"{name}_{pin}_open{spare}"))
        instance = "X" + spice_name(name)
        while instance.lower() in names:
            instance += "_"
        names.add(instance.lower())
        lines.append(" ".join([instance, *nets, cell]))

    if wires is not None:
        unknown = sorted(net for net in wires if net not in nodes and net not in SUPPLIES)
        if unknown:
            raise SpiceError(f"the SPEF has nets that the netlist lacks: {', '.join(unknown[:5])}")
        lines.append("* routed wire capacitance, one capacitor for each net")
        for n, (net, farads) in enumerate(sorted(wires.items()), 1):
            if farads > 0 and net not in SUPPLIES:
                lines.append(f"CW{n} {nodes[net]} VSS {farads * 1e15:.6g}f")

    if models is not None:
        missing = sorted({model for cell in used for model in cells[cell][2] if model and model.lower() not in models})
        if missing:
            raise SpiceError(f"the cells use devices that the model files do not define: {', '.join(missing)}")

    text = [f"* pap_counter on the kit's standard cells, written by tools/gate_spice.py from {source}",
            f".subckt {TOP} {' '.join(PINS)}", *lines, f".ends {TOP}", "", "* STANDARD CELLS"]
    text += [cells[cell][1] + "\n" for cell in sorted(used)]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("cells")
    parser.add_argument("out")
    parser.add_argument("--models", nargs="+", default=None, help="model files whose devices the cells may use")
    parser.add_argument("--spef", default=None, help="routed parasitics: each net's total as one capacitor")
    args = parser.parse_args(argv)
    try:
        ports, instances = read_verilog(Path(args.netlist).read_text())
        cells = read_cells(Path(args.cells).read_text())
        models = model_names(args.models) if args.models else None
        wires = read_spef(Path(args.spef).read_text()) if args.spef else None
        source = Path(args.netlist).name + (f" and {Path(args.spef).name}" if args.spef else "")
        text = write_spice(ports, instances, cells, models, source=source, wires=wires)
    except (OSError, SpiceError) as error:
        print(f"gate_spice: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"gate_spice: {len(instances)} instances into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
