import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ring, spice

SOURCE_OHM = 50.0
MATCHED_OHM = 85.0
# A lossless match hands the source's available power |E|^2 / (8 Rs) to the load, |I|^2 R / 2, so
# |I| = |E| / sqrt(4 Rs R), which is 7.67 mA per volt of EMF into 85 ohm.
IDEAL_MS = 1e3 / math.sqrt(4 * SOURCE_OHM * MATCHED_OHM)
TOLERANCE = 1e-6

SUBCIRCUIT = "lnta"
NODES = ("rf_in", "sn", "sp", "dn1", "dp1", "out")
REQUIRED = ("rf_in", "sn", "sp", "out")
SOURCE_NODES = ("sn", "sp")
CASCODE_NODES = ("dn1", "dp1")
INPUT_NODE = "rf_in"
OUTPUT_NODE = "out"
PORT_NOTES = {"rf_in": "from the bond wire", "out": "into the held-on switch"}

MONITOR = "vmon"
TIA = "tia"
PORT = "port"
NO_PIN = "-"
TABLE = "budget.txt"
CURRENTS = "currents.txt"
PER_PRINT = 10

# Pin order of the kit's devices; subcircuits defined in the netlist use their own .subckt line.
MOS_PINS = ("d", "g", "s", "b")
KIT_PINS = {
    "sg13_lv_nmos": MOS_PINS, "sg13_lv_pmos": MOS_PINS, "sg13_hv_nmos": MOS_PINS, "sg13_hv_pmos": MOS_PINS,
    "rppd": ("1", "2", "bn"), "rsil": ("1", "2", "bn"), "rhigh": ("1", "2", "bn"),
    "cap_cmim": ("plus", "minus"), "cparasitic": ("plus", "minus"), "cap_rfcmim": ("plus", "minus", "bn"),
    "diodevdd_2kv": ("vdd", "pad", "vss"), "diodevdd_4kv": ("vdd", "pad", "vss"),
    "diodevss_2kv": ("vdd", "pad", "vss"), "diodevss_4kv": ("vdd", "pad", "vss"),
}
PRIMITIVE_PINS = {
    "r": ("1", "2"), "c": ("1", "2"), "l": ("1", "2"), "b": ("1", "2"),
    "v": ("plus", "minus"), "i": ("plus", "minus"), "d": ("anode", "cathode"), "m": MOS_PINS,
}
CURRENT_LINE = re.compile(r"^i\((\S+)\)\s*=\s*([^,\s]+)\s*,\s*(\S+)$", re.IGNORECASE)
CONVERSION_LINE = re.compile(r"(?m)^conversion_ms = (\S+)\s*$")


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: list
    parameters: str
    body: list


@dataclass(frozen=True)
class Probe:
    """One ammeter: the current leaving node into a device's pin, or out through the port."""

    node: str
    device: str
    pin: str

    @property
    def ammeter(self):
        if self.device == PORT:
            return f"vprobe__{self.node}__port"
        return f"vprobe__{self.node}__{self.device}__{self.pin}".lower()

    @property
    def net(self):
        if self.device == PORT:
            return f"port__{self.node}"
        return f"{self.node}__{self.device}__{self.pin}".lower()


@dataclass(frozen=True)
class Row:
    node: str
    device: str
    pin: str
    current: complex


# NETLIST
def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise spice.DataError("a continuation line has no line to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameter_start(words):
    """Index of the first parameter word (name=value or params:), or len(words)."""
    return next((index for index, word in enumerate(words) if "=" in word or word.lower() == "params:"), len(words))


def definitions(text):
    """Every subcircuit of a netlist by lower-case name."""
    found, stack = {}, []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise spice.DataError(f"'{line}' names no subcircuit")
            end = parameter_start(words)
            stack.append(Subcircuit(words[1], words[2:end], " ".join(words[end:]), []))
            if len(stack) > 1:
                stack[-2].body.append(line)
        elif keyword == ".ends":
            if not stack:
                raise spice.DataError(f"'{line}' closes no subcircuit")
            done = stack.pop()
            found[done.name.lower()] = done
            if stack:
                stack[-1].body.append(line)
        elif stack:
            stack[-1].body.append(line)
    if stack:
        raise spice.DataError(f"subcircuit {stack[-1].name} has no .ends")
    return found


def pins(words, known):
    """Pin names of one element line, in the order of its nets."""
    name = words[0]
    letter = name[0].lower()
    if letter == "x":
        end = parameter_start(words)
        if end < 3:
            raise spice.DataError(f"{name}: no nets and subcircuit before its parameters")
        model = words[end - 1].lower()
        if model not in known:
            raise spice.DataError(f"{name}: the pin order of {model} is unknown")
        order = known[model]
        if len(order) != end - 2:
            raise spice.DataError(f"{name}: {end - 2} nets where {model} has {len(order)} pins")
        return order
    if letter not in PRIMITIVE_PINS:
        raise spice.DataError(f"{name}: elements of type {letter} are not read")
    order = PRIMITIVE_PINS[letter]
    if len(words) <= len(order):
        raise spice.DataError(f"{name}: fewer than {len(order)} nets")
    return order


def probe(text, name, nodes=NODES, required=REQUIRED):
    """A copy of subcircuit name, called name_budget, with a zero-volt ammeter at every device
    terminal on the nodes and at each of those nodes that is a port.

    Each ammeter reads the current leaving its node. Returns the copy's text and the probes in
    node order.
    """
    found = definitions(text)
    target = found.get(name.lower())
    if target is None:
        raise spice.DataError(f"the netlist holds no subcircuit {name}")
    known = dict(KIT_PINS)
    known.update({key: tuple(port.lower() for port in item.ports) for key, item in found.items()})
    nodes = [node.lower() for node in nodes]

    body, probes = [], []
    for line in target.body:
        words = line.split()
        if words[0].startswith("."):
            if words[0].lower() in (".subckt", ".ends"):
                raise spice.DataError(f"subcircuit {name} holds a subcircuit of its own")
            body.append(line)
            continue
        for position, pin in enumerate(pins(words, known), 1):
            node = words[position].lower()
            if node in nodes:
                one = Probe(node, words[0], pin)
                words[position] = one.net
                probes.append(one)
        body.append(" ".join(words))

    ports = []
    for port in target.ports:
        if port.lower() in nodes:
            one = Probe(port.lower(), PORT, NO_PIN)
            probes.append(one)
            ports.append(one.net)
        else:
            ports.append(port)

    present = {one.node for one in probes}
    missing = [node for node in required if node.lower() not in present]
    if missing:
        raise spice.DataError(f"subcircuit {name} has no node {', '.join(missing)}")
    probes.sort(key=lambda one: nodes.index(one.node))

    copy = f"{target.name}_budget"
    header = " ".join([".subckt", copy, *ports, target.parameters]).rstrip()
    ammeters = [f"{one.ammeter} {one.node} {one.net} 0" for one in probes]
    return "\n".join([header, *ammeters, *body, f".ends {copy}"]) + "\n", probes


def instance(template, model):
    """The name of the template's one instance of model, in lower case."""
    found = []
    for line in logical_lines(Path(template).read_text()):
        words = line.split()
        if words[0][0].lower() == "x":
            end = parameter_start(words)
            if end >= 2 and words[end - 1].lower() == model.lower():
                found.append(words[0].lower())
    if len(found) != 1:
        raise spice.DataError(f"{template} holds {len(found)} instances of {model}, not one")
    return found[0]


# SIMULATION
def vectors(owner, probes):
    return [f"v.{owner}.{one.ammeter}" for one in probes] + [MONITOR]


def print_commands(names, output):
    return ["set numdgt=12", *spice.batched_prints([f"i({name})" for name in names], output, PER_PRINT)]


def read_currents(path, names):
    """The complex current of every named ammeter from the print lines; each must appear once."""
    path = Path(path)
    if not path.is_file():
        raise spice.DataError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        found = CURRENT_LINE.match(line.strip())
        try:
            value = complex(float(found.group(2)), float(found.group(3))) if found else None
        except ValueError:
            value = None
        if value is None or not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise spice.DataError(f"{path}:{number}: cannot read '{line.strip()}'")
        key = found.group(1).lower()
        if key in values:
            raise spice.DataError(f"{path}:{number}: {key} appears twice")
        values[key] = value
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise spice.DataError(f"{path} has no current for {missing[0]} and {len(missing) - 1} more")
    return {name: values[name.lower()] for name in names}


def measure(template, folder, name=SUBCIRCUIT, nodes=NODES, required=REQUIRED, prelude=()):
    """Terminal currents of the probed copy of subcircuit name, run in the template's deck.

    The copy is written to name_budget.spice in folder, which the template includes. The rows end
    with the current of the template's ammeter vmon, as node tia. Kirchhoff's law must close.
    """
    folder = Path(folder)
    text, probes = probe(spice.environment_path("SIGNOFF_NETLIST").read_text(), name, nodes, required)
    (folder / f"{name}_budget.spice").write_text(text)
    names = vectors(instance(template, f"{name}_budget"), probes)
    (folder / CURRENTS).unlink(missing_ok=True)
    deck = spice.write_deck(template, folder, print_commands(names, CURRENTS), prelude, name="budget")
    spice.run(deck, folder)
    values = read_currents(folder / CURRENTS, names)
    rows = [Row(one.node, one.device, one.pin, values[key]) for one, key in zip(probes, names)]
    rows.append(Row(TIA, MONITOR, NO_PIN, values[MONITOR]))
    check_kirchhoff(rows)
    return rows


# TABLE
def write_table(path, rows, corner):
    lines = ["# current leaving each node into each terminal, A per V of source EMF: node device pin real imaginary",
             f"# corner {corner}"]
    lines += [f"{row.node} {row.device} {row.pin} {row.current.real!r} {row.current.imag!r}" for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Rows and corner of a table that write_table wrote."""
    path = Path(path)
    if not path.is_file():
        raise spice.DataError(f"{path} is missing")
    rows, corner = [], ""
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "#":
            if words[1:2] == ["corner"]:
                corner = " ".join(words[2:])
            continue
        try:
            current = complex(float(words[3]), float(words[4])) if len(words) == 5 else None
        except ValueError:
            current = None
        if current is None or not (math.isfinite(current.real) and math.isfinite(current.imag)):
            raise spice.DataError(f"{path}:{number}: cannot read '{line.strip()}'")
        rows.append(Row(words[0], words[1], words[2], current))
    if not rows:
        raise spice.DataError(f"{path} holds no current")
    return rows, corner


def check_kirchhoff(rows):
    """Relative residual of the currents leaving each node; each must be within TOLERANCE of the
    node's largest current, and a node that cannot be checked fails."""
    by_node = {}
    for row in rows:
        if row.node != TIA:
            by_node.setdefault(row.node, []).append(row.current)
    if not by_node:
        raise spice.DataError("no node to check Kirchhoff's law at")
    residuals = {}
    for node, currents in by_node.items():
        largest = max(map(abs, currents))
        if len(currents) < 2 or largest == 0:
            raise spice.DataError(f"Kirchhoff's law cannot be checked at {node}: {len(currents)} currents, largest {largest:g} A")
        residual = abs(sum(currents)) / largest
        if not residual <= TOLERANCE:
            raise spice.DataError(f"the currents at {node} do not sum to zero: {residual:.3g} of the largest")
        residuals[node] = residual
    return residuals


# BUDGET
def at(rows, node):
    """Current leaving node into each device, the device's pins on node summed, in table order."""
    found = {}
    for row in rows:
        if row.node == node:
            found[row.device] = found.get(row.device, 0) + row.current
    return found


def pin_row(rows, device, pin):
    found = [row for row in rows if row.device == device and row.pin == pin and row.node != TIA]
    if len(found) != 1:
        raise spice.DataError(f"pin {pin} of {device} is on no node of the table")
    return found[0]


def sources_on(rows, node):
    """Devices whose source pin is on node: the CG devices on sn and sp, the cascodes on dn1 and dp1."""
    return [row.device for row in rows if row.node == node and row.pin == "s"]


def millisiemens(current):
    return abs(current) * 1e3


def ideal_share(current):
    return 100 * millisiemens(current) / IDEAL_MS


def percent(part, whole):
    if whole == 0:
        raise spice.DataError("a share of zero current")
    return 100 * abs(part) / abs(whole)


def loss(into, out):
    """What a device loses between its input and its drain, in magnitude, as a share of its input."""
    if into == 0:
        raise spice.DataError("a share of zero current")
    return 100 * (abs(into) - abs(out)) / abs(into)


def paths(rows):
    """Lines of the budget: (label, current in A per V, note)."""
    lines = []
    inputs, others = {}, {}
    for node in SOURCE_NODES:
        devices = at(rows, node)
        couplings = [device for device in devices if device != PORT and device in at(rows, INPUT_NODE)]
        if not couplings:
            raise spice.DataError(f"no device joins {INPUT_NODE} to {node}")
        if not sources_on(rows, node):
            raise spice.DataError(f"no MOS source is on {node}")
        inputs[node] = -sum(devices[device] for device in couplings)
        others[node] = {device: value for device, value in devices.items()
                        if device not in couplings and device not in sources_on(rows, node)}
        for device in couplings:
            lines.append((f"  {device} into {node}", -devices[device], ""))
    total = sum(inputs.values())
    lines.insert(0, ("into the CG source nodes", total, "phasor sum"))

    shunt = sum(sum(group.values()) for group in others.values())
    lines.append(("other devices on " + " and ".join(SOURCE_NODES), shunt,
                  f"{percent(shunt, total):.1f} % of the CG node current, phasor sum"))
    for node, group in others.items():
        for device, value in group.items():
            lines.append((f"  {device} on {node}", value, f"{percent(value, inputs[node]):.1f} % of the current into {node}"))

    stages = []
    for label, nodes in (("CG", SOURCE_NODES), ("cascode", CASCODE_NODES)):
        entering, leaving = [], []
        for node in nodes:
            devices = at(rows, node)
            for device in sources_on(rows, node):
                into = devices[device]
                drain = pin_row(rows, device, "d")
                out = -drain.current
                stages.append((device, drain.node))
                entering.append(into)
                leaving.append(out)
                lines.append((f"{label} {device} in from {node}", into, ""))
                lines.append((f"{label} {device} out of its drain into {drain.node}", out,
                              f"{loss(into, out):.1f} % lost in magnitude, {percent(into - out, into):.1f} % as a phasor (to its other pins)"))
        if len(entering) > 1:
            lines.append((f"{label} devices, all in", sum(entering), "phasor sum"))
            lines.append((f"{label} devices, all out", sum(leaving), f"phasor sum, {loss(sum(entering), sum(leaving)):.1f} % lost"))

    feeding = [device for device, node in stages if node == OUTPUT_NODE]
    if not feeding:
        raise spice.DataError(f"no CG or cascode drain is on {OUTPUT_NODE}")
    delivered = -sum(at(rows, OUTPUT_NODE)[device] for device in feeding)
    lines.append((f"into {OUTPUT_NODE} from " + ", ".join(feeding), delivered, "phasor sum"))
    for device, value in at(rows, OUTPUT_NODE).items():
        if device not in feeding:
            note = f"{percent(value, delivered):.1f} % of the current into {OUTPUT_NODE}"
            if device == PORT:
                note = f"{PORT_NOTES.get(OUTPUT_NODE, 'through the port')}, {note}"
            lines.append((f"  {device}", value, note))

    tia = [row.current for row in rows if row.node == TIA]
    if len(tia) != 1:
        raise spice.DataError(f"the table holds {len(tia)} TIA currents, not one")
    lines.append((f"into the TIA ({MONITOR})", tia[0], ""))
    return lines


def tia_current(rows):
    return next(row.current for row in rows if row.node == TIA)


def read_conversion(folder):
    """conversion_ms as the chain bench printed it in its run folder."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise spice.DataError(f"{log} is missing")
    found = CONVERSION_LINE.findall(log.read_text())
    if len(found) != 1:
        raise spice.DataError(f"{log} holds {len(found)} conversion_ms figures, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise spice.DataError(f"{log}: conversion_ms is not a number: {found[0]}") from None
    if not value > 0:
        raise spice.DataError(f"{log}: conversion_ms is {value}")
    return value


def report(rows, corner, conversion_ms=None):
    """The printed budget: every terminal current, the paths and, given, the chain's i_d."""
    residuals = check_kirchhoff(rows)
    worst = max(residuals, key=residuals.get)
    lines = [f"RF current at 2.442 GHz per volt of source EMF, corner {corner}",
             "mS: magnitude of the complex AC current",
             f"% ideal: share of the {IDEAL_MS:.3f} mS that a lossless match delivers into {MATCHED_OHM:g} ohm "
             f"from {SOURCE_OHM:g} ohm",
             "",
             f"{'Node':<7}{'Device':<10}{'Pin':<7}{'mS':>9}{'% ideal':>10}"]
    for row in rows:
        if row.node != TIA:
            pin = "" if row.pin == NO_PIN else row.pin
            note = PORT_NOTES.get(row.node, "") if row.device == PORT else ""
            lines.append(f"{row.node:<7}{row.device:<10}{pin:<7}{millisiemens(row.current):9.4f}"
                         f"{ideal_share(row.current):10.1f}  {note}".rstrip())
    lines += [f"Kirchhoff's law closes at every node within {TOLERANCE:g} of its largest current "
              f"(worst {residuals[worst]:.1e}, at {worst})", "",
              f"{'Path':<46}{'mS':>9}{'% ideal':>10}"]
    for label, current, note in paths(rows):
        lines.append(f"{label:<46}{millisiemens(current):9.4f}{ideal_share(current):10.1f}  {note}".rstrip())
    if conversion_ms is not None:
        tia_ms = millisiemens(tia_current(rows))
        lines.append(f"{'chain i_d (conversion_ms)':<46}{conversion_ms:9.4f}{100 * conversion_ms / IDEAL_MS:10.1f}  "
                     f"{100 * conversion_ms / tia_ms:.1f} % of the TIA current")
    return lines


def main(arguments):
    if len(arguments) == 1:
        folder = spice.environment_path("SIGNOFF_DIR")
        try:
            crf_ff, length = ring.measure(folder)
            rows = measure(arguments[0], folder, prelude=ring.commands(length) + ["reset"])
            corner = os.environ.get("SIGNOFF_CORNER", "")
            lines = report(rows, corner)
        except (spice.DataError, spice.SimulationError) as error:
            raise SystemExit(f"budget: {error}") from None
        write_table(Path(folder) / TABLE, rows, corner)
        print("\n".join(lines))
        print(f"crf_ff = {crf_ff:.4f}")
        print(f"cg_input_ms = {millisiemens(paths(rows)[0][1]):.4f}")
        print(f"tia_ms = {millisiemens(tia_current(rows)):.4f}")
    elif len(arguments) in (2, 3) and arguments[0] == "report":
        try:
            rows, corner = read_table(Path(arguments[1]) / TABLE)
            conversion_ms = read_conversion(arguments[2]) if len(arguments) == 3 else None
            lines = report(rows, corner, conversion_ms)
        except spice.DataError as error:
            raise SystemExit(f"budget: {error}") from None
        print("\n".join(lines))
    else:
        raise SystemExit("usage: python3 -m hayrick.budget TEMPLATE, or python3 -m hayrick.budget report RUN [CHAIN_RUN]")


if __name__ == "__main__":
    main(sys.argv[1:])
