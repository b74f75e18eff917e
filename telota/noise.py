"""Input-referred noise of telota by device group, from an ngspice noise2 plot."""

import argparse
import math
import re
import sys

from telota.netlist import devices as netlist_devices

GROUPS = ("pair", "loads", "tail", "stage2", "cmfb", "pr", "bias", "sources")
CORE, PSEUDO_RESISTOR, BIAS = "telota_core", "telota_pr", "telota_bias"
OTHER_SHARE_MAX = 0.05

DEVICE = re.compile(r"^v\(inoise_total_(.+)\)$")

def read_raw(path):
    """Names and values of a one-point ascii raw file."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ValueError(f"{path}: not an ngspice ascii raw file")
    names = [line.split()[1] for line in lines[start:start + count]]
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != count + 1:
        raise ValueError(f"{path}: {len(fields) - 1} values for {count} variables")
    values = [float(field) for field in fields[1:]]
    return dict(zip(names, values))


def device_totals(plot):
    """Integrated input-referred noise (V rms) of each device, and the devices left unresolved.

    A device's own total is the name that no other name extends by a generator suffix.
    ngspice integrates a density that is exactly zero (a device seen only in common mode)
    to nan, so such devices are returned apart and never counted as zero.
    """
    devices = [match.group(1) for match in map(DEVICE.match, plot) if match]
    names = set(devices)
    totals, unresolved = {}, []
    for device in devices:
        if any(device.startswith(other + "_") for other in names if other != device):
            continue
        value = plot[f"v(inoise_total_{device})"]
        if math.isfinite(value):
            totals[device] = value
        else:
            unresolved.append(device)
    if not totals:
        raise ValueError("no device noise in the plot")
    return totals, unresolved


def _is_mos(device, kind):
    return kind in device.cell


def groups_by_net(deck_devices):
    """Group of every device path, from the nets it touches.

    Inside the core the groups follow the circuit, not the instance names, so they
    hold on an extracted netlist too, where drain and source may come in either
    order: the pair has its gate on ip or in, the tail and its bypass share the
    pair's common diffusion net, the loads sink the pair's other nets, stage 2 is
    driven from those nets or drives op and on or holds the nulling gate vrz, and
    the rest of the core is the cmfb. The devices that switch a stage-2 gate drive
    none of those nets, so stage 2 also takes every device on a gate of its own
    that is no pair drain and no gate of the pair or tail, and so on outwards.
    """
    core = [device for device in deck_devices if CORE in device.cells_above]
    pair = [device for device in core if _is_mos(device, "pmos") and device.nodes[1] in ("ip", "in")]
    common = set.intersection(*({device.nodes[0], device.nodes[2]} for device in pair)) if pair else set()
    if len(pair) < 2 or len(common) != 1:
        raise ValueError("no input pair with its gates on ip and in and one common diffusion net in the core")
    pair_drains = {net for device in pair for net in (device.nodes[0], device.nodes[2])} - common
    groups = {}
    for device in deck_devices:
        if device in pair:
            group = "pair"
        elif CORE in device.cells_above:
            nodes = device.nodes
            diffusion = {nodes[0], nodes[2]} if len(nodes) > 2 else set(nodes)
            if _is_mos(device, "pmos") and diffusion & common:
                group = "tail"
            elif _is_mos(device, "nmos") and diffusion & pair_drains and nodes[1] not in pair_drains | {"vrz"}:
                group = "loads"
            elif nodes[1:2] == ["vrz"] or (len(nodes) > 1 and nodes[1] in pair_drains) or {"op", "on"} & set(nodes):
                group = "stage2"
            else:
                group = "cmfb"
        elif PSEUDO_RESISTOR in device.cells_above:
            group = "pr"
        elif BIAS in device.cells_above:
            group = "bias"
        elif device.cell == "r" and not device.cells_above and {"inp", "inn"} & set(device.nodes):
            group = "sources"
        else:
            group = "other"
        groups[device.path] = group

    def gate(device):
        return device.nodes[1] if len(device.nodes) > 2 else None

    core_groups = {device.path: groups[device.path] for device in core}
    shared = pair_drains | {"vdd", "vss"} | {gate(device) for device in core
                                             if core_groups[device.path] in ("pair", "tail")}
    switched = {gate(device) for device in core if core_groups[device.path] == "stage2"} - shared - {None}
    while switched:
        added = [device for device in core if groups[device.path] in ("loads", "cmfb")
                 and _is_mos(device, "mos") and set(device.nodes) & switched]
        for device in added:
            groups[device.path] = "stage2"
        switched = {gate(device) for device in added} - shared - {None}
    return groups


def group_of(name, groups):
    """Group of a noise name such as n.xdut.xcore.x1.xm1p.nsg13_lv_pmos: its longest known instance path."""
    parts = tuple(name.lower().split("."))
    for start in (0, 1):
        for end in range(len(parts), start, -1):
            group = groups.get(parts[start:end])
            if group is not None:
                return group
    return "other"


def group_densities(totals, bandwidth, groups):
    """Input-referred density (V/rtHz) of each group and of the rest."""
    if bandwidth <= 0:
        raise ValueError("bandwidth must be positive")
    power = {name: 0.0 for name in GROUPS}
    power["other"] = 0.0
    for device, value in totals.items():
        power[group_of(device, groups)] += value * value
    return {name: math.sqrt(total / bandwidth) for name, total in power.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("deck", help="the deck that wrote the raw file, whose netlist names the groups")
    parser.add_argument("--bandwidth", type=float, default=10.0, help="width of the noise2 band in Hz")
    args = parser.parse_args(argv)
    try:
        totals, unresolved = device_totals(read_raw(args.raw))
        densities = group_densities(totals, args.bandwidth, groups_by_net(netlist_devices(args.deck, CORE)))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    total = math.sqrt(sum(value * value for value in densities.values()))
    if densities["other"] ** 2 > OTHER_SHARE_MAX * total ** 2:
        print(f"error: {densities['other'] * 1e9:.3g} of {total * 1e9:.3g} nV/rtHz falls in no group", file=sys.stderr)
        return 1
    for name, value in densities.items():
        print(f"vn_{name}_nv = {value * 1e9:.4g}")
    print(f"vn_sum_nv = {total * 1e9:.4g}")
    print(f"vn_unresolved_devices = {len(unresolved)}")
    for device in unresolved:
        print(f"note: no finite noise for {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
