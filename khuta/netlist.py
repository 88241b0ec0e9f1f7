import os
import re
from dataclasses import dataclass
from pathlib import Path


class NetlistError(Exception):
    pass


@dataclass
class Subckt:
    ports: list
    lines: list


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation line opens the netlist: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(deck):
    """The deck's top-level lines and every subcircuit of it and its includes."""
    subckts, top = {}, []
    pending = [Path(deck)]
    seen = set()
    kit = Path(os.environ["PDK_ROOT"]) if os.environ.get("PDK_ROOT") else None
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise NetlistError(f"{path} is missing")
        current = None
        for line in logical_lines(path.read_text(errors="replace")):
            words = line.split()
            if words[0].lower() == ".include":
                included = Path(words[1].strip("'\""))
                if not included.is_absolute():
                    included = path.parent / included
                # The kit's model files hold no subcircuit of the design.
                if kit is None or kit not in included.parents:
                    pending.append(included)
                continue
            line = line.lower()
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = Subckt(ports, [])
                subckts[words[1]] = current
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                current.lines.append(line)
            elif path == Path(deck):
                top.append(line)
    return subckts, top


def instance_parts(line):
    words = [word for word in line.split() if "=" not in word]
    return words[0], words[1:-1], words[-1]
