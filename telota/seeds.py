"""Seed files for a Newton operating point that starts from a settled transient.

benches/seeds.inc gives every pA node of the telota_loop instance xdut, and
both outputs, a parameter and a .nodeset on it. benches/seeds_take.inc holds the
control lines that copy each node's last transient value into its parameter,
so that a reset and an op start Newton there.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INSTANCE = "xdut"
TOP = "telota_loop"
# the input nodes and their chains, the bias replicas and the outputs; the core's
# nodes are left out, because extraction renames them
SEEDED = ("telota_pr", "telota_bias")
LOOP_NODES = ("xp", "xn", "vpr", "vlk")
DECK_NODES = ("outp", "outn")
# starting values near the settled tt levels, by the node's last name; the rest start at vcm
# The first transient op starts from these, and at ss it stops on a nan in the first
# time point when every bias node starts at vcm.
START = {"vpr": "0.12", "vlk": "0.09", "g": "0.33", "y": "0.69", "z": "0.51",
         "refbottom": "0.2", "mirrorbottom": "0.2", "zbottom": "0.3", "prtop": "0.34",
         "lksource": "0.77", "lktail": "0.67", "lkref": "0.14",
         "pr1": "{vdd}", "pr2": "{vdd}", "pr3": "{vdd}", "pr4": "{vdd}",
         "lk4": "{vdd}", "lk5": "{vdd}", "lk6": "{vdd}", "lk7": "{vdd}", "lt1": "{vdd}", "lt2": "{vdd}"}


def read_subcircuits(folder):
    """Ports and instance lines of every subcircuit in the folder's SPICE files."""
    subcircuits = {}
    for path in sorted(Path(folder).glob("*.spice")):
        name = None
        for line in path.read_text().splitlines():
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1].lower()
                if name in subcircuits:
                    raise ValueError(f"{path}: subcircuit {name} defined twice")
                subcircuits[name] = {"ports": [word.lower() for word in words[2:]], "instances": []}
            elif keyword == ".ends":
                name = None
            elif name and keyword.startswith("x"):
                subcircuits[name]["instances"].append([word.lower() for word in words])
    return subcircuits


def instance_nodes(words):
    """Nodes and cell of an X line: the cell is the last word before the first parameter."""
    end = next((k for k, word in enumerate(words) if "=" in word), len(words))
    if end < 3:
        raise ValueError(f"instance line without nodes or cell: {' '.join(words)}")
    return words[1:end - 1], words[end - 1]


def internal_nodes(subcircuits, cell, prefix):
    """Hierarchical names of every node inside cell below prefix, ports excluded."""
    definition = subcircuits[cell]
    found = []
    for words in definition["instances"]:
        nodes, child = instance_nodes(words)
        for node in nodes:
            if node not in definition["ports"] and node != "0" and f"{prefix}.{node}" not in found:
                found.append(f"{prefix}.{node}")
        if child in subcircuits:
            for node in internal_nodes(subcircuits, child, f"{prefix}.{words[0]}"):
                if node not in found:
                    found.append(node)
    return found


def seeded_nodes(folder=ROOT / "cir"):
    subcircuits = read_subcircuits(folder)
    if TOP not in subcircuits:
        raise ValueError(f"{folder}: no subcircuit {TOP}")
    nodes = [f"{INSTANCE}.{node}" for node in LOOP_NODES]
    for words in subcircuits[TOP]["instances"]:
        _, child = instance_nodes(words)
        if child in SEEDED:
            nodes += internal_nodes(subcircuits, child, f"{INSTANCE}.{words[0]}")
    return nodes + list(DECK_NODES)


def parameter(node):
    return "seed_" + re.sub(r"[^a-z0-9]", "_", node)


def netlist_text(nodes):
    lines = ["* written by python3 -m telota.seeds from cir/; do not edit"]
    for node in nodes:
        lines.append(f".param {parameter(node)} = {START.get(node.rsplit('.', 1)[-1], '{vcm}')}")
        lines.append(f".nodeset v({node}) = {{{parameter(node)}}}")
    return "\n".join(lines) + "\n"


def control_text(nodes):
    lines = ["* written by python3 -m telota.seeds from cir/; do not edit",
             "* each seed takes its node's value at index last, which the deck sets"]
    for node in nodes:
        lines.append(f"let {parameter(node)} = v({node})[last]")
        lines.append(f"alterparam {parameter(node)} = $&{parameter(node)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telota.seeds", description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "benches"), help="folder for seeds.inc and seeds_take.inc")
    arguments = parser.parse_args(argv)
    try:
        nodes = seeded_nodes()
    except (OSError, ValueError) as error:
        sys.exit(f"seeds: {error}")
    out = Path(arguments.out)
    (out / "seeds.inc").write_text(netlist_text(nodes))
    (out / "seeds_take.inc").write_text(control_text(nodes))
    print(f"seeds: {len(nodes)} nodes")


if __name__ == "__main__":
    main()
