import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from khuta.netlist import NetlistError, instance_parts, read_netlist

# Terminal order of each kit device: MOSFETs d g s b, the MIM capacitor c0 c1, the
# poly resistors r0 r1 and substrate.
MOS = ("d", "g", "s", "b")
DEVICES = {
    "sky130_fd_pr__nfet_01v8": MOS,
    "sky130_fd_pr__pfet_01v8": MOS,
    "sky130_fd_pr__nfet_01v8_lvt": MOS,
    "sky130_fd_pr__pfet_01v8_lvt": MOS,
    "sky130_fd_pr__cap_mim_m3_1": ("c0", "c1"),
    "sky130_fd_pr__res_xhigh_po": ("r0", "r1", "sub"),
    "sky130_fd_pr__res_high_po": ("r0", "r1", "sub"),
}
# Differences across the channel and the oxide, and those to the body.
CHANNEL = (("g", "s"), ("g", "d"), ("d", "s"))
BODY = (("b", "s"), ("b", "d"), ("g", "b"))


class StressError(NetlistError):
    pass


@dataclass
class Device:
    path: str  # below the named instance, dotted
    model: str
    nets: dict  # terminal to flat net name


def flatten(subckts, name, nets, prefix, below):
    """The kit devices of subcircuit NAME, its ports bound to NETS."""
    if name not in subckts:
        raise StressError(f"subcircuit {name} is not in the netlist")
    subckt = subckts[name]
    if len(nets) != len(subckt.ports):
        raise StressError(f"{prefix} binds {len(nets)} nets to the {len(subckt.ports)} ports of {name}")
    binding = dict(zip(subckt.ports, nets))
    devices = []
    for line in subckt.lines:
        if not line.startswith("x"):
            if line.startswith("."):
                continue
            raise StressError(f"{prefix}: {line.split()[0]} is not a subcircuit instance, its terminals are unknown")
        instance, ports, model = instance_parts(line)
        flat = [binding.get(port, port if port == "0" else f"{prefix}.{port}") for port in ports]
        path = f"{below}.{instance}" if below else instance
        if model in DEVICES:
            terminals = DEVICES[model]
            if len(flat) != len(terminals):
                raise StressError(f"{prefix}.{instance} has {len(flat)} terminals, {model} has {len(terminals)}")
            devices.append(Device(path, model, dict(zip(terminals, flat))))
        elif model.startswith("sky130_fd_pr__"):
            raise StressError(f"{prefix}.{instance}: kit device {model} has no terminal order here")
        else:
            devices.extend(flatten(subckts, model, flat, f"{prefix}.{instance}", path))
    return devices


def devices_below(subckts, top, instance):
    """The devices below INSTANCE, a dotted path from the deck's top level."""
    head, *rest = instance.split(".")
    for line in top:
        if line.split()[0] == head:
            break
    else:
        raise StressError(f"the deck has no instance {head}")
    _, nets, model = instance_parts(line)
    prefix = head
    for step in rest:
        if model not in subckts:
            raise StressError(f"subcircuit {model} is not in the netlist")
        binding = dict(zip(subckts[model].ports, nets))
        for inner in subckts[model].lines:
            if inner.split()[0] == step:
                break
        else:
            raise StressError(f"{prefix} has no instance {step}")
        _, ports, model = instance_parts(inner)
        nets = [binding.get(port, port if port == "0" else f"{prefix}.{port}") for port in ports]
        prefix = f"{prefix}.{step}"
    if model in DEVICES:
        return [Device(prefix.split(".")[-1], model, dict(zip(DEVICES[model], nets)))]
    return flatten(subckts, model, nets, prefix, "")


# RAW FILE

def read_raw(path):
    """Vectors of an ngspice binary raw file with real data, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3:
                raise StressError(f"{path}: unparsed variable line {line!r}")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise StressError(f"{path} holds complex data, a transient was expected")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: the header lacks the variable or point count")
    if count != len(names):
        raise StressError(f"{path}: {len(names)} variables listed against {count} declared")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise StressError(f"{path}: {len(body)} bytes of data against {8 * count * points} expected, "
                          "the file looks cut off")
    table = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    if not numpy.all(numpy.isfinite(table)):
        raise StressError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def voltage(vectors, net):
    if net == "0":
        return numpy.zeros_like(vectors["time"])
    key = f"v({net})"
    if key not in vectors:
        raise StressError(f"net {net} is not in the raw file")
    return vectors[key]


# STRESS

def largest(vectors, device, pairs):
    """Largest absolute difference over PAIRS, with the pair and the time of it."""
    best = (0.0, None, 0.0)
    terminals = device.nets
    for a, b in pairs:
        if a not in terminals or b not in terminals:
            continue
        difference = numpy.abs(voltage(vectors, terminals[a]) - voltage(vectors, terminals[b]))
        index = int(numpy.argmax(difference))
        if difference[index] > best[0]:
            best = (float(difference[index]), f"{a}{b}", float(vectors["time"][index]))
    return best


def all_pairs(device):
    terminals = list(device.nets)
    return [(a, b) for i, a in enumerate(terminals) for b in terminals[i + 1:]]


def figure_name(group, path, suffix):
    return re.sub(r"[^a-z0-9_]", "_", f"{group}_{path}_{suffix}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m khuta.stress",
        description="Largest terminal differences of every device below the named instances.")
    parser.add_argument("--raw", default="stress.raw")
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--group", action="append", required=True,
                        help="NAME=INSTANCE[,INSTANCE...]: devices in the same place below each "
                             "instance share one figure, NAME_DEVICE_max_v")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    try:
        subckts, top = read_netlist(folder / args.deck)
        vectors = read_raw(folder / args.raw)
        if "time" not in vectors:
            raise StressError("the raw file has no time vector")
        figures, body_figures = {}, {}
        worst = (0.0, "")
        for group in args.group:
            name, _, instances = group.partition("=")
            if not instances:
                raise StressError(f"--group {group!r} names no instance")
            for instance in instances.split(","):
                devices = devices_below(subckts, top, instance)
                if not devices:
                    raise StressError(f"{instance} holds no kit device")
                for device in devices:
                    if device.model.startswith("sky130_fd_pr__res") or device.model.startswith("sky130_fd_pr__cap"):
                        main_pairs, body_pairs = all_pairs(device), []
                    else:
                        main_pairs, body_pairs = CHANNEL, BODY
                    value, pair, time = largest(vectors, device, main_pairs)
                    key = figure_name(name, device.path, "max_v")
                    figures[key] = max(figures.get(key, 0.0), value)
                    where = instance if device.path == instance.split(".")[-1] else f"{instance}.{device.path}"
                    if value > worst[0]:
                        worst = (value, f"{where}, {pair[0]} to {pair[1]}, at {time * 1e9:.3f} ns")
                    if body_pairs:
                        value, _, _ = largest(vectors, device, body_pairs)
                        key = figure_name(name, device.path, "body_max_v")
                        body_figures[key] = max(body_figures.get(key, 0.0), value)
    except NetlistError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    for key, value in list(figures.items()) + list(body_figures.items()):
        print(f"{key} = {value:.4f}")
    print(f"stress_max_v = {worst[0]:.4f}")
    print(f"largest difference: {worst[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
