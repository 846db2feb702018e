# ============================================================================
# terminals.py   Transistor terminal voltages of a simulated netlist
# ============================================================================
import re
from dataclasses import dataclass

import numpy as np

from .raw import vector

MOS_MODEL = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str                    # hierarchical, as ngspice names it
    cells: tuple                 # subcircuits it sits in, outermost first
    nodes: tuple                 # vector names of drain, gate, source and bulk


def _statements(text):
    """Element and dot lines with continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def simulated_netlist(folder):
    """A run's deck with the cell files of its own folder inlined."""
    lines = []
    for line in (folder / "run.sp").read_text().splitlines():
        match = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, re.IGNORECASE)
        if match and not match.group(1).startswith("/") and (folder / match.group(1)).is_file():
            lines.append((folder / match.group(1)).read_text())
        else:
            lines.append(line)
    return "\n".join(lines)


def read_hierarchy(text):
    """({subcircuit: (ports, instance lines)}, top-level instance lines) of a deck."""
    subcircuits = {}
    top = []
    current = None
    for line in _statements(text):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt: {line}")
            ports = []
            for field in fields[2:]:
                if field == "params:" or "=" in field:
                    break
                ports.append(field)
            current = (fields[1], ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without its .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif fields[0].startswith("x"):
            (top if current is None else current[2]).append(fields)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return subcircuits, top


def _positional(fields):
    """Instance name, nodes and model of an X line, parameters dropped."""
    names = []
    for field in fields:
        if field == "params:" or "=" in field:
            break
        names.append(field)
    if len(names) < 3:
        raise NetlistError(f"instance without nodes or model: {' '.join(fields)}")
    return names[0], names[1:-1], names[-1]


def devices(text, within):
    """Every MOS instance that sits inside a subcircuit named in within."""
    subcircuits, top = read_hierarchy(text)
    found = []

    def walk(lines, prefix, binding, cells):
        for fields in lines:
            name, nodes, model = _positional(fields)
            mapped = [binding.get(node, "0" if node == "0" else prefix + node) for node in nodes]
            if model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(mapped):
                    raise NetlistError(f"{prefix}{name}: {len(mapped)} nodes for {model}'s {len(ports)} ports")
                walk(body, f"{prefix}{name}.", dict(zip(ports, mapped)), cells + (model,))
            elif MOS_MODEL.match(model):
                if len(mapped) != 4:
                    raise NetlistError(f"{prefix}{name}: {model} needs four nodes")
                if set(cells) & set(within):
                    found.append(Device(prefix + name, cells, tuple(mapped)))

    walk(top, "", {}, ())
    if not found:
        raise NetlistError(f"no transistor inside {', '.join(within)}")
    return found


def peak_voltages(found, data):
    """{device name: largest voltage between any two of its terminals over the record}."""
    peaks = {}
    for device in found:
        columns = [None if node == "0" else vector(data, node) for node in device.nodes]
        length = max(column.size for column in columns if column is not None)
        stack = np.vstack([np.zeros(length) if column is None else column for column in columns])
        peaks[device.name] = float(np.max(stack.max(axis=0) - stack.min(axis=0)))
    return peaks
