"""Supply current of telota by block, from the supply bench's deck of a sign-off run.

The deck is run once more with a print of every MOS that has its drain or source
on vdd, and each device's current is charged to the block that holds it. The
extracted core keeps no instance hierarchy, so its devices are placed by the nets
they touch, as the noise groups are.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from telota.netlist import devices as netlist_devices
from telota.noise import CORE, groups_by_net

BLOCKS = {"pair": "stage 1", "tail": "stage 1", "loads": "stage 1", "stage2": "stage 2",
          "cmfb": "cmfb", "bias": "telota_bias", "pr": "telota_pr"}
ORDER = ("telota_bias", "stage 1", "stage 2", "cmfb", "telota_pr")
SUM_TOLERANCE = 0.02
PRINTED = re.compile(r"^@(\S+)\[ids\]\s*=\s*(\S+)\s*$")
FIGURE = re.compile(r"^idd_ua\s*=\s*(\S+)\s*$")


def supply_devices(deck):
    """Instance names of the MOS with a channel terminal on vdd, and the block of each."""
    found = netlist_devices(deck, CORE)
    groups = groups_by_net(found)
    result = {}
    for device in found:
        if not ("nmos" in device.cell or "pmos" in device.cell) or "vdd" not in (device.nodes[0], device.nodes[2]):
            continue
        group = groups[device.path]
        if group not in BLOCKS:
            raise ValueError(f"{'.'.join(device.path)} takes current from vdd but lies in no block")
        result[f"n.{'.'.join(device.path)}.n{device.cell}"] = BLOCKS[group]
    if not result:
        raise ValueError(f"{deck}: no MOS on vdd")
    return result


def probe_deck(text, names):
    """The deck with a print of each device's current before the end of its last control section."""
    at = text.rfind(".endc")
    if at < 0:
        raise ValueError("the deck has no control section")
    prints = "".join(f"print @{name}[ids]\n" for name in names)
    return text[:at] + prints + text[at:]


def read_printed(log, names):
    """Currents printed by the probe deck and the bench's own idd_ua, from its log."""
    currents, figure = {}, None
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            currents[match.group(1).lower()] = float(match.group(2))
        match = FIGURE.match(line.strip())
        if match:
            figure = float(match.group(1))
    missing = [name for name in names if name not in currents]
    if missing:
        raise ValueError(f"no current printed for {len(missing)} devices, first {missing[0]}")
    if figure is None:
        raise ValueError("the log holds no idd_ua")
    return currents, figure


def by_block(currents, blocks, figure_ua):
    """Current of each block in uA, checked against the bench's own supply figure."""
    totals = {block: 0.0 for block in ORDER}
    counts = {block: 0 for block in ORDER}
    for name, block in blocks.items():
        totals[block] += abs(currents[name]) * 1e6
        counts[block] += 1
    total = sum(totals.values())
    if abs(total - figure_ua) > SUM_TOLERANCE * figure_ua:
        raise ValueError(f"the blocks add up to {total:.4g} uA against {figure_ua:.4g} uA from the bench")
    return totals, counts


def simulate(run_folder, work):
    """Rerun the supply deck of a sign-off run folder at tt with the device prints."""
    bench = Path(run_folder) / "spec" / "supply" / "tt"
    startup = Path(run_folder) / "spice" / ".spiceinit"
    for needed in (bench / "run.sp", bench / "cells.spice", startup):
        if not needed.is_file():
            raise ValueError(f"{needed}: no such file")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(bench / "cells.spice", work / "cells.spice")
    init = startup.read_text()
    if "num_threads=1" not in init:
        init += "set num_threads=1\n"
    (work / ".spiceinit").write_text(init)
    blocks = supply_devices(bench / "run.sp")
    (work / "run.sp").write_text(probe_deck((bench / "run.sp").read_text(), blocks))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                            env=environment, timeout=600)
    (work / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout:
        raise ValueError(f"ngspice failed in {work}, see run.log")
    currents, figure = read_printed(result.stdout, blocks)
    return by_block(currents, blocks, figure) + (figure,)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telota.currents", description=__doc__.splitlines()[0])
    parser.add_argument("run", help="build/signoff/telota of a sign-off run")
    parser.add_argument("--work", default="build/currents", help="folder for the rerun")
    arguments = parser.parse_args(argv)
    try:
        totals, counts, figure = simulate(arguments.run, arguments.work)
    except (OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"currents: {error}", file=sys.stderr)
        return 1
    for block in ORDER:
        print(f"{block}: {totals[block]:.4g} uA from {counts[block]} devices")
    print(f"sum {sum(totals.values()):.4g} uA, bench {figure:.4g} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
