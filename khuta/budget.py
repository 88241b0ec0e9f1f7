import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from khuta.convert import crossings
from khuta.wrdata import WaveformError, read_wrdata

DECK = "budget.sp"
CELLS = "budget_cells.spice"
LOG = "budget.log"
DATA = "budget.dat"
PROBES = "probes.txt"
BITS = 10
FIRST_DAC_BIT = 2  # bit 1 clocks bit 0 from its capture flag, with no DAC step to detect

COMPARATOR = "khuta_comparator"
TRIM = "khuta_trim"
CLOCKGEN = "khuta_clockgen"
SEQUENCER = "khuta_sequencer"
# The blocks whose supply is split by destination net. The CKCB inverter is schematic and
# sits in the sequencer, so it is split as one instance.
BLOCKS = (COMPARATOR, TRIM, CLOCKGEN)
PARTS = (("clock_node", (CLOCKGEN, SEQUENCER)), ("comparator", (COMPARATOR, TRIM)))
BITCELL = "khuta_bitcell"
INVERTER = "khuta_inv"

OPENING_FRACTION = 0.1  # of VDD below the high level of CKN, where a path has opened
DETECT_FRACTION = 0.5  # of VREF, the driver output's own threshold at the detector gate
HYSTERESIS = 0.05  # of VDD, the smallest move that counts as a rise of a net into its wiring

SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
_FET = re.compile(r"sky130_fd_pr__([np])fet_\w+$", re.I)
_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|failed!|Unable to open input file|no such command")


class MeasureError(Exception):
    pass


# NETLIST

@dataclass
class Subcircuit:
    name: str
    ports: list
    start: int  # index of the .subckt line in its file's lines
    end: int  # index of the .ends line


@dataclass
class Element:
    index: int
    name: str
    kind: str  # n, p or c
    nodes: list  # d g s b for a FET, two plates for a capacitor
    rest: list


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    found = {}
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            ports = [token for token in tokens[2:] if "=" not in token]
            end = next((i for i in range(index + 1, len(lines)) if lines[i].lower().startswith(".ends")), None)
            if end is None:
                raise MeasureError(f"subcircuit {tokens[1]} has no .ends")
            found[tokens[1].lower()] = Subcircuit(tokens[1].lower(), ports, index, end)
    return found


def instance_model(tokens):
    positional = [token for token in tokens if "=" not in token]
    return positional[-1].lower(), positional[1:-1]


def flat_elements(lines, cell):
    """The FETs and capacitors of one flat transistor-level subcircuit."""
    elements = []
    for index in range(cell.start + 1, cell.end):
        tokens = lines[index].split()
        if not tokens or tokens[0].startswith("*"):
            continue
        letter = tokens[0][0].upper()
        if letter == "X":
            model, nodes = instance_model(tokens)
            kind = _FET.match(model)
            if not kind or len(nodes) != 4:
                raise MeasureError(f"{cell.name}: line {tokens[0]} is not a four-terminal sky130 FET; "
                                   "the block must be flat")
            rest = tokens[1 + len(nodes):]
            elements.append(Element(index, tokens[0], kind.group(1).lower(), [n.lower() for n in nodes], rest))
        elif letter == "C" and len(tokens) >= 4:
            elements.append(Element(index, tokens[0], "c", [tokens[1].lower(), tokens[2].lower()], tokens[3:]))
        else:
            raise MeasureError(f"{cell.name}: cannot read the line {lines[index].strip()!r}")
    if not elements:
        raise MeasureError(f"{cell.name} holds no devices")
    return elements


def tag_of(name):
    return re.sub(r"[^a-z0-9_]", "_", name.lower())


class Destinations:
    """Where a supply terminal's current goes: the net that a device drives, followed
    through series stacks of its own polarity."""

    def __init__(self, elements, ports, vdd, vss):
        self.rails = {vdd, vss}
        self.ports = {port.lower() for port in ports}
        self.gates = {e.nodes[1] for e in elements if e.kind != "c"}
        self.channels = {}
        for element in elements:
            if element.kind == "c":
                continue
            drain, _, source, _ = element.nodes
            self.channels.setdefault(drain, []).append((element, source))
            self.channels.setdefault(source, []).append((element, drain))

    def internal(self, net):
        return net not in self.rails and net not in self.ports and net not in self.gates

    def follow(self, net, kind):
        if net in self.rails:
            return set()
        if not self.internal(net):
            return {net}
        seen, stack, found = {net}, [net], set()
        while stack:
            for element, other in self.channels.get(stack.pop(), []):
                if element.kind != kind or other in self.rails or other in seen:
                    continue
                seen.add(other)
                if self.internal(other):
                    stack.append(other)
                else:
                    found.add(other)
        return found

    def group(self, element, rail):
        drain, gate, source, _ = element.nodes
        if rail in (drain, source):
            other = source if drain == rail else drain
            targets = {gate} if other in self.rails else self.follow(other, element.kind)
        else:
            targets = self.follow(drain, element.kind) | self.follow(source, element.kind)
        return "+".join(sorted(targets)) if targets else "other"


@dataclass
class Split:
    """Sources added to one subcircuit, as (source, group), and what the block's netlist tells
    of its nets."""
    cell: str
    supply: list = field(default_factory=list)
    ground: list = field(default_factory=list)
    inverters: dict = field(default_factory=dict)  # output group -> its one input net
    drivers: dict = field(default_factory=dict)  # group -> gates of the devices from VDD straight to it
    wiring: dict = field(default_factory=dict)  # net -> extracted capacitance (F)


def capacitance(element):
    value = element.rest[0] if element.rest else ""
    try:
        return float(re.sub(r"[fF]$", "e-15", value))
    except ValueError:
        raise MeasureError(f"capacitor {element.name} has the value {value!r}, a number is needed")


def split_block(lines, cell, vdd="vdd", vss="vss"):
    """Gives every supply and ground terminal of a flat block a 0 V source for the net it drives."""
    elements = flat_elements(lines, cell)
    destinations = Destinations(elements, cell.ports, vdd, vss)
    split = Split(cell.name)
    supply, ground = {}, {}
    up, down = {}, {}

    def node(table, group, prefix):
        if group not in table:
            tag = tag_of(group)
            while tag in table.values():
                tag += "_"
            table[group] = tag
        return f"{prefix}{table[group]}"

    for element in elements:
        nodes = list(element.nodes)
        if element.kind == "c":
            # The VDD plates of the wiring get a source of their own, so that the block's
            # sources still carry its whole supply current.
            for position, net in enumerate(nodes):
                if net == vdd:
                    nodes[position] = node(supply, "wiring", "bvdd_")
                elif net != vss:
                    split.wiring[net] = split.wiring.get(net, 0.0) + capacitance(element)
        else:
            for rail, table, prefix, sides in ((vdd, supply, "bvdd_", up), (vss, ground, "bvss_", down)):
                if rail in nodes:
                    group = destinations.group(element, rail)
                    replacement = node(table, group, prefix)
                    nodes = [replacement if net == rail else net for net in nodes]
                    drain, gate, source, _ = element.nodes
                    output = source if drain == rail else drain if source == rail else None
                    if output == group:
                        sides.setdefault(group, set()).add(gate)
        lines[element.index] = " ".join([element.name] + nodes + element.rest)

    # Inverter outputs: one gate net on both sides, each device straight between rail and output
    split.drivers = up
    for group, gates in up.items():
        if len(gates) == 1 and down.get(group) == gates and group in destinations.gates | destinations.ports:
            split.inverters[group] = next(iter(gates))

    added = []
    for group, tag in supply.items():
        added.append(f"Vbq_{tag} {vdd.upper()} bvdd_{tag} 0")
        split.supply.append((f"vbq_{tag}", group))
    for group, tag in ground.items():
        added.append(f"Vbs_{tag} bvss_{tag} {vss.upper()} 0")
        split.ground.append((f"vbs_{tag}", group))
    lines[cell.end:cell.end] = added
    return split


def split_instance(lines, cell, child, output, group):
    """Gives the supply and ground of the one CHILD instance in CELL that drives OUTPUT their own sources."""
    hits = []
    for index in range(cell.start + 1, cell.end):
        tokens = lines[index].split()
        if not tokens or tokens[0][0].upper() != "X":
            continue
        model, nodes = instance_model(tokens)
        if model == child.name and nodes[child.ports.index("Y")].lower() == output.lower():
            hits.append((index, tokens, nodes))
    if len(hits) != 1:
        raise MeasureError(f"{cell.name} holds {len(hits)} {child.name} instances driving {output}, one is needed")
    index, tokens, nodes = hits[0]
    tag = tag_of(group)
    nodes[child.ports.index("VDD")] = f"bvdd_{tag}"
    nodes[child.ports.index("VSS")] = f"bvss_{tag}"
    params = [token for token in tokens if "=" in token]
    lines[index] = " ".join([tokens[0]] + nodes + [child.name] + params)
    lines[cell.end:cell.end] = [f"Vbq_{tag} VDD bvdd_{tag} 0", f"Vbs_{tag} bvss_{tag} VSS 0"]
    split = Split(cell.name, [(f"vbq_{tag}", group)], [(f"vbs_{tag}", group)])
    split.inverters[group] = nodes[child.ports.index("A")].lower()
    return split


# HIERARCHY

class Hierarchy:
    """Instance paths and net names as ngspice flattens them."""

    def __init__(self, lines):
        self.lines = lines
        self.cells = subcircuits(lines)
        inside = set()
        for cell in self.cells.values():
            inside.update(range(cell.start, cell.end + 1))
        self.top = [i for i in range(len(lines)) if i not in inside]

    def instances(self, indices):
        for index in indices:
            tokens = self.lines[index].split()
            if tokens and tokens[0][0].upper() == "X":
                model, nodes = instance_model(tokens)
                yield tokens[0].lower(), model, [node.lower() for node in nodes]

    def paths(self, name):
        """Every instance path of subcircuit NAME, with the connections at each level."""
        found = []

        def walk(indices, path):
            for instance, model, nodes in self.instances(indices):
                if model not in self.cells:
                    continue
                here = path + [(instance, model, nodes)]
                if model == name:
                    found.append(here)
                cell = self.cells[model]
                walk(range(cell.start + 1, cell.end), here)
        walk(self.top, [])
        return found

    def path(self, name):
        paths = self.paths(name)
        if len(paths) != 1:
            raise MeasureError(f"the deck holds {len(paths)} instances of {name}, one is needed")
        return paths[0]

    def net(self, path, local):
        """The flattened name of net LOCAL inside the last instance of PATH."""
        local = local.lower()
        for depth in range(len(path), 0, -1):
            instance, model, nodes = path[depth - 1]
            ports = [port.lower() for port in self.cells[model].ports]
            if local not in ports:
                return ".".join([entry[0] for entry in path[:depth]] + [local])
            local = nodes[ports.index(local)]
        return local

    def element(self, path, name):
        return ".".join([name.lower()[0]] + [entry[0] for entry in path] + [name.lower()])


# DECK

@dataclass
class Probe:
    block: str
    rail: str  # supply or ground
    group: str  # net name inside the block
    net: str  # flattened net name
    vector: str


@dataclass
class Row:
    label: str
    probes: list  # supply probes whose charge the row holds
    nets: list  # flattened nets whose wiring the row holds
    crowbar: list = field(default_factory=list)  # inverter outputs whose crowbar is taken out, or summed
    summed_crowbar: bool = False


@dataclass
class Plan:
    probes: list
    inverters: set  # flattened nets driven by pure inverters
    nodes: dict  # role -> vector
    vdd: float
    vref: float
    rows: list = field(default_factory=list)
    wiring: dict = field(default_factory=dict)  # flattened net -> extracted capacitance (F)


def deck_parameter(text, name):
    values = re.findall(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M | re.I)
    if not values:
        raise MeasureError(f"the deck sets no {name}")
    return float(values[-1])


def build(run_text, cells_text):
    """The budget deck and its cells from a settle run of the sign-off."""
    cells_lines = join_continuations(cells_text)
    run_lines = join_continuations(run_text)
    vdd, vref = deck_parameter(run_text, "vdd"), deck_parameter(run_text, "vref")

    # Structure read before any edit
    hierarchy = Hierarchy(cells_lines + run_lines)
    for name in BLOCKS + (SEQUENCER, INVERTER):
        if name not in hierarchy.cells:
            raise MeasureError(f"the deck defines no {name}")
    clock_path = hierarchy.path(CLOCKGEN)
    sequencer_path = hierarchy.path(SEQUENCER)

    splits = {}
    for name in BLOCKS:
        cell = subcircuits(cells_lines).get(name)
        if cell is None:
            raise MeasureError(f"{name} is not in the cells of the run")
        splits[name] = (hierarchy.path(name), split_block(cells_lines, cell))
    sequencer = subcircuits(run_lines).get(SEQUENCER)
    if sequencer is None:
        raise MeasureError(f"{SEQUENCER} is not in the run deck")
    inverter = hierarchy.cells[INVERTER]
    splits[SEQUENCER] = (sequencer_path, split_instance(run_lines, sequencer, inverter, "CKCB", "ckcb"))

    probes, inverters, wiring = [], set(), {}
    for path, split in splits.values():
        for rail, entries in (("supply", split.supply), ("ground", split.ground)):
            for source, group in entries:
                net = hierarchy.net(path, group) if "+" not in group and group not in ("wiring", "other") else group
                probes.append(Probe(split.cell, rail, group, net, f"i({hierarchy.element(path, source)})"))
        inverters.update(hierarchy.net(path, group) for group in split.inverters)
        for net, value in split.wiring.items():
            flat = hierarchy.net(path, net)
            wiring[flat] = wiring.get(flat, 0.0) + value

    rows = charge_rows(hierarchy, splits, probes)
    levels = sorted({net for row in rows for net in row.nets if net in wiring})
    wiring = {net: wiring[net] for net in levels}

    nodes = timing_nodes(hierarchy, clock_path, sequencer_path)
    comparator_path = splits[COMPARATOR][0]
    nodes["inp"] = f"v({hierarchy.net(comparator_path, 'INP')})"
    nodes["inn"] = f"v({hierarchy.net(comparator_path, 'INN')})"
    vectors = list(dict.fromkeys(list(nodes.values()) + [probe.vector for probe in probes]
                                 + [f"v({net})" for net in levels]))

    # Deck edits, each on exactly one line
    text = "\n".join(run_lines) + "\n"
    edits = [(r"^\.include cells\.spice$", f".include {CELLS}"),
             (r"^save .*$", "save " + " ".join(vectors)),
             (r"^wrdata .*$", "set wr_singlescale\nset wr_vecnames\nwrdata " + DATA + " " + " ".join(vectors))]
    for pattern, replacement in edits:
        text, count = re.subn(pattern, lambda _: replacement, text, flags=re.M)
        if count != 1:
            raise MeasureError(f"the run deck holds {count} lines matching {pattern!r}, one is needed")
    plan = Plan(probes, inverters, nodes, vdd, vref, rows, wiring)
    return text, "\n".join(cells_lines) + "\n", plan


def charge_rows(hierarchy, splits, probes):
    """The rows of the charge table. The nets are found from the netlists: the buffer chain
    by walking back from CKC through inverters, LP and LN as the inputs of the QP and QN
    drivers, so a resized or renamed device moves no probe out of its row."""
    supply = [probe for probe in probes if probe.rail == "supply"]
    taken = set()

    def pick(block, groups):
        chosen = [p for p in supply if p.block == block and set(p.group.split("+")) <= set(groups)]
        taken.update(id(p) for p in chosen)
        return chosen

    def rest(*blocks):
        chosen = [p for p in supply if p.block in blocks and id(p) not in taken]
        taken.update(id(p) for p in chosen)
        return chosen

    def flat(block, groups):
        return [hierarchy.net(splits[block][0], group) for group in groups]

    # Clock node: CKC back through the buffer chain to the dynamic node
    clock = splits[CLOCKGEN][1]
    chain, net = [], "ckc"
    if net not in clock.inverters:
        raise MeasureError(f"{CLOCKGEN}: CKC is not driven by an inverter")
    while net in clock.inverters:
        net = clock.inverters[net]
        chain.append(net)
    head, chain = chain[-1], chain[:-1]
    if not chain:
        raise MeasureError(f"{CLOCKGEN}: no buffer stage between {head} and CKC")
    buffers = flat(CLOCKGEN, chain + ["ckc"]) + flat(SEQUENCER, ["ckcb"])

    # Comparator: the nets that drive the gates of QP and QN
    comparator = splits[COMPARATOR][1]
    outputs = ["qp", "qn"]
    latch = list(dict.fromkeys(gate for output in outputs for gate in sorted(comparator.drivers.get(output, ()))))
    if not latch:
        raise MeasureError(f"{COMPARATOR}: no device drives QP or QN from VDD")

    def local(probes):
        return sorted({member for p in probes for member in p.group.split("+")} - {"wiring", "other"})

    clock_rows = [
        Row(f"{head.upper()} with its detector drains", pick(CLOCKGEN, [head]), flat(CLOCKGEN, [head])),
        Row(f"buffer chain {', '.join(n.upper() for n in reversed(chain))}", pick(CLOCKGEN, chain),
            flat(CLOCKGEN, chain), flat(CLOCKGEN, chain)),
        Row("CKC into the comparator and the CKCB inverter", pick(CLOCKGEN, ["ckc"]), flat(CLOCKGEN, ["ckc"]),
            flat(CLOCKGEN, ["ckc"])),
        Row("CKCB into the bit cells", pick(SEQUENCER, ["ckcb"]), flat(SEQUENCER, ["ckcb"]),
            flat(SEQUENCER, ["ckcb"])),
        Row("buffer crowbar", [], [], buffers, summed_crowbar=True),
    ]
    pulse = rest(CLOCKGEN)
    clock_rows.append(Row("pulse latch, READY detect and the rest of the clock node", pulse,
                          flat(CLOCKGEN, local(pulse))))

    comparator_rows = [
        Row("AP and AN with the trim bank", pick(COMPARATOR, ["ap", "an"]) + rest(TRIM),
            flat(COMPARATOR, ["ap", "an"])),
        Row(" and ".join(n.upper() for n in latch), pick(COMPARATOR, latch), flat(COMPARATOR, latch)),
        Row("QP and QN with their loads", pick(COMPARATOR, outputs), flat(COMPARATOR, outputs)),
    ]
    others = rest(COMPARATOR)
    if others:
        named = ", ".join(n.upper() for n in local(others))
        comparator_rows.append(Row("rest of the comparator" + (f" ({named})" if named else ""), others,
                                   flat(COMPARATOR, local(others))))

    rows = clock_rows + comparator_rows
    for row in rows:
        if not row.probes and not row.summed_crowbar:
            raise MeasureError(f"no supply probe found for the row {row.label!r}")
    return rows


def timing_nodes(hierarchy, clock_path, sequencer_path):
    clock = hierarchy.cells[CLOCKGEN]
    local = {port.lower() for port in clock.ports}
    body = " ".join(hierarchy.lines[clock.start + 1:clock.end]).lower().split()
    for name in ("ckn", "pulseb", "ready"):
        if name not in body:
            raise MeasureError(f"the clock node netlist has no net {name}")

    def v(path, name):
        return f"v({hierarchy.net(path, name)})"

    nodes = {"clk": "v(clk)", "ckc": v(clock_path, "CKC"), "qp": v(clock_path, "QP"), "qn": v(clock_path, "QN"),
             "ckn": v(clock_path, "ckn"), "pulseb": v(clock_path, "pulseb"), "ready": v(clock_path, "ready")}
    for bit in range(1, BITS - 1):
        for side in ("LP", "LN"):
            if f"{side}{bit}".lower() not in local:
                raise MeasureError(f"the clock node has no port {side}{bit}")
            nodes[f"{side.lower()}{bit}"] = v(clock_path, f"{side}{bit}")

    # Bit cells by the capture flag that the clock node receives from each
    bitcell = hierarchy.cells[BITCELL]
    ports = [port.lower() for port in bitcell.ports]
    flags = {}
    for bit in range(BITS):
        flags[hierarchy.net(clock_path, f"NCAP{bit}")] = bit
    sequencer = hierarchy.cells[SEQUENCER]
    found = set()
    for instance, model, connections in hierarchy.instances(range(sequencer.start + 1, sequencer.end)):
        if model != BITCELL:
            continue
        path = sequencer_path + [(instance, model, connections)]
        bit = flags.get(hierarchy.net(path, "NCAP"))
        if bit is None:
            continue
        found.add(bit)
        nodes[f"bp{bit}"] = v(path, "BP")
        nodes[f"bn{bit}"] = v(path, "BN")
    if found != set(range(BITS)):
        raise MeasureError(f"bit cells found for bits {sorted(found)}, all {BITS} are needed")
    return nodes


# RUN

def run_ngspice(folder):
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / LOG, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise MeasureError(f"cannot run ngspice: {error.strerror}")
    if result.returncode != 0:
        raise MeasureError(f"ngspice ended with status {result.returncode}, see {folder / LOG}")
    errors = [line.strip() for line in (folder / LOG).read_text(errors="replace").splitlines() if _ERROR.search(line)]
    if errors:
        raise MeasureError(f"the run reports: {errors[0]}")


# STAGES

STAGES = [
    ("decision", "CKC rising to QP or QN rising"),
    ("capture", "QP or QN rising to the bit cell's BP or BN rising"),
    ("dac_step", "BP or BN rising to the rising driver output at VREF/2"),
    ("dac_slack", "driver output at VREF/2 to the foot opening, when the foot is later"),
    ("recharge_pulse", "QP or QN rising to CKN rising (pulse latch, PULSEB low)"),
    ("buffer_fall", "CKN rising to CKC falling"),
    ("reset_ready", "CKC falling to READY rising"),
    ("pulse_end", "READY rising to PULSEB rising (foot open)"),
    ("reset_slack", "PULSEB rising to the driver output at VREF/2, when the driver is later"),
    ("detector", "the later of the two to the path opening (CKN 0.1 VDD below its high level)"),
    ("discharge", "path opening to CKN falling"),
    ("buffer", "CKN falling to CKC rising"),
]
DAC_PATH = ["decision", "capture", "dac_step", "dac_slack", "detector", "discharge", "buffer"]
RESET_PATH = ["decision", "recharge_pulse", "buffer_fall", "reset_ready", "pulse_end", "reset_slack", "detector",
              "discharge", "buffer"]


@dataclass
class Cycle:
    conversion: int
    bit: int  # the bit decided at the first CKC edge
    start: float
    end: float
    stages: dict
    residue: float  # comparator input at the CKC edge (V)

    @property
    def period(self):
        return self.end - self.start

    @property
    def critical(self):
        return "dac" if self.stages["dac_slack"] == 0 else "reset"


def first_after(edges, after, before, what):
    hits = edges[(edges > after) & (edges < before)]
    if not hits.size:
        raise MeasureError(f"no {what} between {after * 1e9:.3f} and {before * 1e9:.3f} ns")
    return float(hits[0])


def conversion_starts(time, clock, vdd):
    _, falls = crossings(time, clock, vdd / 2)
    if falls.size < 2:
        raise MeasureError(f"{falls.size} CLK falling edges, at least two are needed")
    return falls


def bit_clocks(waveform, plan):
    """The CKC rising edges of every whole conversion, one array a conversion."""
    time = waveform.time
    falls = conversion_starts(time, column(waveform, plan.nodes["clk"]), plan.vdd)
    rises, _ = crossings(time, column(waveform, plan.nodes["ckc"]), plan.vdd / 2)
    found = []
    for conversion, (begin, finish) in enumerate(zip(falls[:-1], falls[1:])):
        clocks = rises[(rises > begin) & (rises < finish)]
        if clocks.size != BITS:
            raise MeasureError(f"conversion {conversion} holds {clocks.size} CKC rising edges, {BITS} are needed")
        found.append(clocks)
    return found


def bit_periods(waveform, plan):
    """Periods of the cycles that the stage table covers, in the same order."""
    return numpy.concatenate([numpy.diff(clocks[:BITS - FIRST_DAC_BIT + 1]) for clocks in bit_clocks(waveform, plan)])


def cycles(waveform, plan):
    time = waveform.time
    vdd, nodes = plan.vdd, plan.nodes
    half = vdd / 2

    def edges(role, threshold=half):
        return crossings(time, column(waveform, nodes[role]), threshold)

    def either(first, second, threshold=half):
        return numpy.sort(numpy.concatenate([edges(first, threshold)[0], edges(second, threshold)[0]]))

    _, ckc_fall = edges("ckc")
    q_rise = either("qp", "qn")
    ready_rise, _ = edges("ready")
    pulse_rise, _ = edges("pulseb")
    ckn_rise, ckn_fall = edges("ckn")
    _, ckn_open = edges("ckn", vdd * (1 - OPENING_FRACTION))
    captured = {bit: either(f"bp{bit}", f"bn{bit}") for bit in range(FIRST_DAC_BIT, BITS)}
    detected = {bit: either(f"lp{bit}", f"ln{bit}", plan.vref * DETECT_FRACTION)
                for bit in range(FIRST_DAC_BIT - 1, BITS - 1)}

    inputs = column(waveform, nodes["inp"]) - column(waveform, nodes["inn"])

    found = []
    for conversion, clocks in enumerate(bit_clocks(waveform, plan)):
        for position in range(BITS - FIRST_DAC_BIT):
            bit = BITS - 1 - position
            start, end = float(clocks[position]), float(clocks[position + 1])
            q = first_after(q_rise, start, end, f"decision of bit {bit}")
            bitcell = first_after(captured[bit], start, end, f"capture of bit {bit}")
            detect = first_after(detected[bit - 1], bitcell, end, f"driver output of C{bit - 1}")
            recharge = first_after(ckn_rise, q, end, f"CKN rising after bit {bit}")
            clock_fall = first_after(ckc_fall, recharge, end, f"CKC falling after bit {bit}")
            ready = first_after(ready_rise, clock_fall, end, f"READY after bit {bit}")
            foot = first_after(pulse_rise, ready, end, f"PULSEB rising after bit {bit}")
            join = max(detect, foot)

            # The opening is the last time CKN passed its own threshold before it fell, so a
            # path that opens before the later branch shows as a negative detector time.
            discharge = first_after(ckn_fall, clock_fall, end, f"CKN falling after bit {bit}")
            openings = ckn_open[(ckn_open > clock_fall) & (ckn_open <= discharge)]
            if not openings.size:
                raise MeasureError(f"CKN never passed its opening threshold after bit {bit}")
            opening = float(openings[-1])

            stages = {
                "decision": q - start,
                "capture": bitcell - q,
                "dac_step": detect - bitcell,
                "dac_slack": join - detect,
                "recharge_pulse": recharge - q,
                "buffer_fall": clock_fall - recharge,
                "reset_ready": ready - clock_fall,
                "pulse_end": foot - ready,
                "reset_slack": join - foot,
                "detector": opening - join,
                "discharge": discharge - opening,
                "buffer": end - discharge,
            }
            residue = float(numpy.interp(start, time, inputs))
            found.append(Cycle(conversion, bit, start, end, stages, residue))
    if not found:
        raise MeasureError("no bit cycle found")
    return found


# CHARGE

def integral(time, values, start, end):
    """Trapezoidal integral from START to END, with the end points interpolated."""
    t, v = window(time, values, start, end)
    return float(numpy.sum((v[1:] + v[:-1]) * numpy.diff(t)) / 2)


def window(time, values, start, end):
    inside = (time > start) & (time < end)
    t = numpy.concatenate([[start], time[inside], [end]])
    v = numpy.concatenate([[numpy.interp(start, time, values)], values[inside], [numpy.interp(end, time, values)]])
    return t, v


def rise(time, values, start, end, hysteresis):
    """Sum of the rises of VALUES from START to END, each from a low to the next high,
    where a move smaller than HYSTERESIS ends neither. Coupled bumps on a held net are
    left out this way, and a rise cut by the window's edge still counts."""
    _, v = window(time, values, start, end)
    total, low, high, rising = 0.0, v[0], v[0], False
    for value in v[1:]:
        if rising:
            high = max(high, value)
            if high - value >= hysteresis:
                total += high - low
                rising, low = False, value
        else:
            low = min(low, value)
            if value - low >= hysteresis:
                rising, high = True, value
    return total + (high - low if rising else 0.0)


def column(waveform, vector):
    try:
        return waveform.column(vector)
    except WaveformError as error:
        raise MeasureError(str(error))


def charges(waveform, plan, windows):
    """Mean charge over WINDOWS of every probe, and of every inverter output the crowbar
    charge, taken as the current that flows through the supply and the ground at once."""
    time = waveform.time
    result = {}
    for probe in plan.probes:
        values = column(waveform, probe.vector)
        result[(probe.block, probe.rail, probe.group)] = float(numpy.mean(
            [integral(time, values, start, end) for start, end in windows]))

    crowbar = {}
    for net in plan.inverters:
        up = [p for p in plan.probes if p.rail == "supply" and p.net == net]
        down = [p for p in plan.probes if p.rail == "ground" and p.net == net]
        if len(up) != 1 or len(down) != 1:
            raise MeasureError(f"inverter output {net} has {len(up)} supply and {len(down)} ground probes")
        through = numpy.minimum(numpy.clip(column(waveform, up[0].vector), 0, None),
                                numpy.clip(column(waveform, down[0].vector), 0, None))
        crowbar[net] = float(numpy.mean([integral(time, through, start, end) for start, end in windows]))
    return result, crowbar


def wiring_charges(waveform, plan, windows):
    """Mean charge over WINDOWS into the extracted capacitance of every net, as the capacitance
    times the net's rises. A capacitor between two nets counts whole on each side."""
    time = waveform.time
    result = {}
    for net, value in plan.wiring.items():
        level = column(waveform, f"v({net})")
        rises = [rise(time, level, start, end, HYSTERESIS * plan.vdd) for start, end in windows]
        result[net] = value * float(numpy.mean(rises))
    return result


# REPORT

def summarize(found):
    mean = {name: float(numpy.mean([c.stages[name] for c in found])) for name, _ in STAGES}
    longest = max(found, key=lambda c: c.period)
    return mean, longest


def stage_report(found, reference):
    """REFERENCE holds the same cycles' periods in the sign-off's own settle run, which has no
    0 V sources in its supplies."""
    if len(reference) != len(found):
        raise MeasureError(f"the settle run holds {len(reference)} bit cycles against {len(found)} here")
    lines = []
    mean, longest = summarize(found)
    period = float(numpy.mean([c.period for c in found]))
    dac_critical = sum(c.critical == "dac" for c in found)
    lines.append(f"cycles = {len(found)}")
    lines.append(f"conversions = {len(set(c.conversion for c in found))}")
    lines.append(f"critical_dac = {dac_critical}")
    lines.append(f"critical_reset = {len(found) - dac_critical}")
    lines.append(f"longest = conversion {longest.conversion} bit {longest.bit} critical {longest.critical} "
                 f"residue_mv {longest.residue * 1e3:.3f}")
    lines.append(f"{'stage':16} {'mean_ns':>8} {'longest_ns':>10}  edges")
    for name, about in STAGES:
        lines.append(f"{name:16} {mean[name] * 1e9:8.3f} {longest.stages[name] * 1e9:10.3f}  {about}")
    lines.append(f"{'period':16} {period * 1e9:8.3f} {longest.period * 1e9:10.3f}")
    for label, path in (("dac", DAC_PATH), ("reset", RESET_PATH)):
        total = sum(mean[name] for name in path)
        remainder = period - total
        lines.append(f"{label + '_sum':16} {total * 1e9:8.3f} {sum(longest.stages[n] for n in path) * 1e9:10.3f}")
        lines.append(f"{label + '_remainder':16} {remainder * 1e9:8.3f} "
                     f"{(longest.period - sum(longest.stages[n] for n in path)) * 1e9:10.3f}")
    apart = numpy.array([c.period for c in found]) - reference
    lines.append(f"{'settle_period':16} {float(numpy.mean(reference)) * 1e9:8.3f} "
                 f"{float(reference[found.index(longest)]) * 1e9:10.3f}")
    lines.append(f"{'settle_remainder':16} {float(numpy.mean(apart)) * 1e9:8.3f} "
                 f"{float(apart[found.index(longest)]) * 1e9:10.3f}")
    lines.append(f"settle_remainder_largest = {float(numpy.max(numpy.abs(apart))) * 1e9:.3f}")
    return lines


def row_figures(plan, per_cycle, crowbar, wiring):
    """Charge, wiring share and crowbar of every row (C a bit cycle); None where a row has none."""
    figures = []
    for row in plan.rows:
        for net in row.crowbar:
            if net not in crowbar:
                raise MeasureError(f"no crowbar figure for {net}, which is not an inverter output")
        taken = sum(crowbar[net] for net in row.crowbar)
        if row.summed_crowbar:
            figures.append((row, taken, None))
            continue
        charge = sum(per_cycle[(p.block, p.rail, p.group)] for p in row.probes) - taken
        nets = [net for net in row.nets if net in wiring]
        figures.append((row, charge, sum(wiring[net] for net in nets) if nets else None))
    return figures


def charge_report(plan, figures, per_cycle, per_period, tper):
    lines = [f"{'net':58} {'cycle_fC':>9} {'wiring_fC':>9}  nets"]
    for row, charge, wired in figures:
        shown = f"{wired * 1e15:9.2f}" if wired is not None else f"{'-':>9}"
        nets = " ".join(net.split(".")[-1] for net in (row.crowbar if row.summed_crowbar else row.nets))
        lines.append(f"{row.label:58} {charge * 1e15:9.2f} {shown}  {nets}")
    for part, blocks in PARTS:
        supply = [p for p in plan.probes if p.block in blocks and p.rail == "supply"]
        if not supply:
            raise MeasureError(f"no supply probe in {' or '.join(blocks)}")
        cycle = sum(per_cycle[(p.block, p.rail, p.group)] for p in supply)
        conversion = sum(per_period[(p.block, p.rail, p.group)] for p in supply)
        lines.append(f"total {part} cycle_fC = {cycle * 1e15:.2f}")
        lines.append(f"total {part} power_uw = {conversion * plan.vdd / tper * 1e6:.2f}")
    return lines


def probe_report(plan, per_cycle, crowbar):
    lines = [f"{'block':16} {'rail':7} {'net':28} {'cycle_fC':>9} {'crowbar_fC':>10}"]
    for probe in plan.probes:
        key = (probe.block, probe.rail, probe.group)
        bar = crowbar.get(probe.net) if probe.rail == "supply" else None
        lines.append(f"{probe.block:16} {probe.rail:7} {probe.net:28} {per_cycle[key] * 1e15:9.2f} "
                     + (f"{bar * 1e15:10.2f}" if bar is not None else f"{'-':>10}"))
    return "\n".join(lines) + "\n"


def report(found, plan, waveform, reference):
    """The stage and charge tables, and the listing of every probe."""
    windows = [(c.start, c.end) for c in found]
    per_cycle, crowbar = charges(waveform, plan, windows)
    wiring = wiring_charges(waveform, plan, windows)
    figures = row_figures(plan, per_cycle, crowbar, wiring)

    # Charge a conversion period, for the power beside the power-by-block figures
    falls = conversion_starts(waveform.time, column(waveform, plan.nodes["clk"]), plan.vdd)
    per_period, _ = charges(waveform, plan, list(zip(falls[:-1], falls[1:])))
    tper = float(numpy.mean(numpy.diff(falls)))

    lines = stage_report(found, reference) + charge_report(plan, figures, per_cycle, per_period, tper)
    return "\n".join(lines) + "\n", probe_report(plan, per_cycle, crowbar)


def waveforms(path):
    try:
        return read_wrdata(path)
    except WaveformError as error:
        raise MeasureError(f"{path}: {error}")


def reduce(folder, plan, settle):
    """Tables from the budget run in FOLDER, with SETTLE the sign-off's own waveforms."""
    waveform = waveforms(folder / DATA)
    reference = bit_periods(waveforms(settle), plan)
    return report(cycles(waveform, plan), plan, waveform, reference)


def settle_data(run_text):
    names = re.findall(r"^wrdata\s+(\S+)", run_text, re.M)
    if len(names) != 1:
        raise MeasureError(f"the run deck writes {len(names)} waveform files, one is needed")
    return names[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m khuta.budget",
                                     description="Bit period by stage and charge by net from a settle run.")
    parser.add_argument("run", type=Path, help="a settle run folder of the sign-off (run.sp, cells.spice)")
    parser.add_argument("out", type=Path, help="folder for the rewritten deck, its log and waveforms")
    parser.add_argument("--reduce-only", action="store_true", help="read the waveforms of a finished run")
    arguments = parser.parse_args(argv)
    try:
        run_text = (arguments.run / "run.sp").read_text()
        text, cells, plan = build(run_text, (arguments.run / "cells.spice").read_text())
        arguments.out.mkdir(parents=True, exist_ok=True)
        if not arguments.reduce_only:
            (arguments.out / DECK).write_text(text)
            (arguments.out / CELLS).write_text(cells)
            run_ngspice(arguments.out.resolve())
        tables, listing = reduce(arguments.out, plan, arguments.run / settle_data(run_text))
        (arguments.out / PROBES).write_text(listing)
        sys.stdout.write(tables)
    except (MeasureError, OSError) as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
