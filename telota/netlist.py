"""Device instances of a SPICE deck, resolved through the project's subcircuits.

Only subcircuits defined in the deck and in the files it includes by a relative
path are followed; any other cell (the kit's MOS, resistors, capacitors) is a leaf.
Net names inside a cell are given in the scope of the outermost instance of a
chosen subcircuit, so they read the same on a hierarchical schematic and on a
flat extracted netlist that keeps the cell's port and net names.
"""

from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    path: tuple
    cell: str
    nodes: list
    cells_above: tuple


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(path, follow=True):
    """The subcircuits and top-level instances of a deck and, when follow is set, its relative includes."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    subcircuits, top = {}, []
    pending = [path]
    seen = set()
    while pending:
        current = pending.pop(0)
        if current in seen:
            continue
        seen.add(current)
        open_cell = None
        for line in _logical_lines(current.read_text()):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".include" and len(fields) > 1 and follow:
                target = fields[1].strip("'\"")
                if not target.startswith("/"):
                    included = current.parent / target
                    if not included.is_file():
                        raise ValueError(f"{current}: included file {target} is missing")
                    pending.append(included)
            elif keyword == ".subckt":
                if open_cell is not None:
                    raise ValueError(f"{current}: .subckt {fields[1]} inside {open_cell.name}")
                ports = [node.lower() for node in fields[2:] if "=" not in node]
                open_cell = Subcircuit(fields[1].lower(), ports)
            elif keyword == ".ends":
                if open_cell is None:
                    raise ValueError(f"{current}: .ends without .subckt")
                subcircuits[open_cell.name] = open_cell
                open_cell = None
            elif keyword[0] == "x":
                positional = [word.lower() for word in fields[1:] if "=" not in word]
                if len(positional) < 2:
                    raise ValueError(f"{current}: instance {fields[0]} has no nodes")
                instance = Instance(keyword, positional[:-1], positional[-1])
                (open_cell.instances if open_cell is not None else top).append(instance)
            elif keyword[0] in "rcmvi" and len(fields) >= 3:
                instance = Instance(keyword, [word.lower() for word in fields[1:3]], keyword[0])
                (open_cell.instances if open_cell is not None else top).append(instance)
        if open_cell is not None:
            raise ValueError(f"{current}: .subckt {open_cell.name} is never closed")
    return subcircuits, top


def _expand(subcircuits, instances, nets, prefix, cells_above, scope_cell):
    for instance in instances:
        nodes = [nets.get(node, f"{prefix}{node}") for node in instance.nodes]
        path = cells_above[1] + (instance.name,)
        definition = subcircuits.get(instance.cell)
        if definition is None:
            yield Device(path, instance.cell, nodes, cells_above[0])
            continue
        if len(definition.ports) != len(nodes):
            raise ValueError(f"instance {'.'.join(path)} has {len(nodes)} nodes for the "
                             f"{len(definition.ports)} ports of {definition.name}")
        if definition.name == scope_cell and scope_cell not in cells_above[0]:
            inner = dict(zip(definition.ports, definition.ports))
            inner_prefix = ""
        else:
            inner = dict(zip(definition.ports, nodes))
            inner_prefix = f"{prefix}{instance.name}."
        yield from _expand(subcircuits, definition.instances, inner, inner_prefix,
                           (cells_above[0] + (definition.name,), path), scope_cell)


def devices(path, scope_cell):
    """Every leaf device of a deck, its nets named in the scope of scope_cell where it lies inside one."""
    subcircuits, top = read_netlist(path)
    return list(_expand(subcircuits, top, {}, "", ((), ()), scope_cell.lower()))
