"""gm/ID of every core transistor from the ACM relation at its IC, against the simulated operating point.

The closed bench is run at tt on the schematic through signoff, and its deck is
then rerun whole with an operating point at its end, which starts Newton from the
same held state, and prints each transistor's operating point there. The table
goes to doc/devices_tt.csv, which this script writes.
"""

import argparse
import csv
import io
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from telota import acm, netlist
from telota.size import load_process

CONFIG = "signoff/telota.toml"
BENCH = "closed"
CORNER = "tt"
BLOCK_FILES = {"telota_stage1": "cir/telota_stage1.spice", "telota_stage2": "cir/telota_stage2.spice",
               "telota_cmfb": "cir/telota_cmfb.spice"}
CORE = "cir/telota_core.spice"
QUANTITIES = ("ids", "gm", "gds", "vds", "vdss", "vsb")
COLUMNS = ("device", "block", "w_um", "l_um", "ng", "id_na", "ic", "gmid_acm", "gmid_sim", "error_pct", "note")
NOTE_ABOVE_PCT = 10.0
SHORT_L_UM = 2.0
LEAST_CURRENT = 1e-12
STATE_LIMIT_V = 0.03
AGREEMENT_V = 1e-3


class DeviceTableError(RuntimeError):
    pass


@dataclass
class Transistor:
    block: str
    name: str
    kind: str
    w: float
    l: float
    ng: int
    path: str = ""

    @property
    def probe(self):
        return f"@n.{self.path}.nsg13_lv_{self.kind}"


def read_block(block, path):
    """The sg13_lv transistors of one block file with their W, L (um) and ng."""
    found = []
    inside = False
    for line in Path(path).read_text().splitlines():
        fields = line.split(";", 1)[0].split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1].lower() == block
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            positional = [field for field in fields if "=" not in field]
            match = re.fullmatch(r"sg13_lv_(nmos|pmos)", positional[-1])
            if not match:
                continue
            parameters = {key.lower(): value for key, value in (field.split("=", 1) for field in fields if "=" in field)}
            try:
                w = float(parameters["w"].rstrip("u"))
                length = float(parameters["l"].rstrip("u"))
                ng = int(parameters.get("ng", "1"))
            except (KeyError, ValueError):
                raise DeviceTableError(f"{path}: {fields[0]} has no readable w, l or ng") from None
            found.append(Transistor(block, fields[0], match.group(1), w, length, ng))
    if not found:
        raise DeviceTableError(f"{path}: no sg13_lv transistor in {block}")
    return found


def core_transistors(root):
    transistors = []
    for block, path in BLOCK_FILES.items():
        transistors.extend(read_block(block, root / path))
    return transistors


def place(transistors, deck, root):
    """Give every transistor its hierarchical name in the bench deck."""
    _, top = netlist.read_netlist(deck)
    subcircuits, _ = netlist.read_netlist(root / "cir" / "telota.spice")
    loops = [instance.name for instance in top if instance.cell == "telota_loop"]
    cores = [instance.name for instance in subcircuits["telota_loop"].instances if instance.cell == "telota_core"]
    blocks = {instance.cell: instance.name for instance in subcircuits["telota_core"].instances}
    if len(loops) != 1 or len(cores) != 1 or not set(BLOCK_FILES) <= set(blocks):
        raise DeviceTableError(f"{deck}: cannot find one telota_loop holding one telota_core with its three blocks")
    for transistor in transistors:
        transistor.path = f"{loops[0]}.{cores[0]}.{blocks[transistor.block]}.{transistor.name.lower()}"


def operating_deck(deck_text, transistors):
    """The bench deck with an operating point at the end of its control section that prints every transistor."""
    if deck_text.count(".control") != 1 or deck_text.count(".endc") != 1:
        raise DeviceTableError("the bench deck has no single control section")
    end = deck_text.find(".endc")
    lines = ["op", "let outp_v = v(outp)", "let outn_v = v(outn)", "let shift_v = v(xdut.xp) - v(outn)",
             "print outp_v outn_v shift_v"]
    for transistor in transistors:
        lines.extend(f"print {transistor.probe}[{quantity}]" for quantity in QUANTITIES)
    return deck_text[:end] + "\n".join(lines) + "\n" + deck_text[end:]


def parse_operating_point(log, transistors):
    values = {}
    for match in re.finditer(r"^\s*(\S+)\s*=\s*(\S+)\s*$", log, flags=re.MULTILINE):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    result = {}
    for name in ("outp_v", "outn_v", "shift_v"):
        if name not in values:
            raise DeviceTableError(f"the operating point run printed no {name}")
        result[name] = values[name]
    for transistor in transistors:
        point = {}
        for quantity in QUANTITIES:
            key = f"{transistor.probe}[{quantity}]".lower()
            if key not in values:
                raise DeviceTableError(f"the operating point run printed no {key}")
            point[quantity] = values[key]
        result[transistor.path] = point
    return result


def note_for(transistor, point, ic, error_pct):
    reasons = []
    if abs(point["vds"]) < abs(point["vdss"]):
        reasons.append(f"triode (|VDS| {abs(point['vds']) * 1e3:.0f} mV under VDSAT "
                       f"{abs(point['vdss']) * 1e3:.0f} mV), where the saturation relation does not hold")
    if transistor.l < SHORT_L_UM:
        reasons.append(f"short channel (L {transistor.l:g} um), the Ispec of the 10u/10u device applied to "
                       "a short one")
    if abs(point["vsb"]) > 0.05:
        reasons.append(f"source {abs(point['vsb']) * 1e3:.0f} mV off its bulk, so n is above the fitted one")
    if ic > 20:
        reasons.append(f"IC {ic:.0f}, beyond the fitted range, where mobility reduction bends gm/ID")
    if not reasons:
        reasons.append(f"not explained by channel length, region or bias ({error_pct:+.1f} %)")
    return "; ".join(reasons)


def table_rows(transistors, operating_point, process):
    rows = []
    for transistor in transistors:
        point = operating_point[transistor.path]
        current = abs(point["ids"])
        ispec = process.ispec_sq[transistor.kind] * transistor.w / transistor.l
        ic = current / ispec
        row = {"device": transistor.name, "block": transistor.block,
               "w_um": f"{transistor.w:g}", "l_um": f"{transistor.l:g}", "ng": transistor.ng,
               "id_na": f"{current * 1e9:.4g}", "ic": f"{ic:.4g}"}
        if current < LEAST_CURRENT:
            resistance = 1.0 / abs(point["gds"]) if point["gds"] else float("inf")
            row.update(gmid_acm="", gmid_sim="", error_pct="",
                       note=f"no DC current (nulling resistor in triode at {resistance / 1e3:.0f} kOhm), "
                            "so gm/ID is not defined")
            rows.append(row)
            continue
        gmid_acm = acm.gm_over_id(ic, process.n[transistor.kind], process.ut)
        gmid_sim = abs(point["gm"]) / current
        error_pct = 100.0 * (gmid_acm / gmid_sim - 1.0)
        row.update(gmid_acm=f"{gmid_acm:.3f}", gmid_sim=f"{gmid_sim:.3f}", error_pct=f"{error_pct:.1f}",
                   note=note_for(transistor, point, ic, error_pct) if abs(error_pct) > NOTE_ABOVE_PCT else "")
        rows.append(row)
    return rows


def write_table(path, rows, source):
    buffer = io.StringIO()
    buffer.write(f"# generated by make devices (python3 -m telota.devices) from {source}; do not edit\n")
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    Path(path).write_text(buffer.getvalue())


def check_state(operating_point, bench_log):
    for name in ("outp_v", "outn_v"):
        if abs(operating_point[name] - 0.45) > STATE_LIMIT_V:
            raise DeviceTableError(f"{name} = {operating_point[name]:.4f} V, not within 30 mV of vcm")
    settled = {}
    for name in ("outp_v", "outn_v", "shift_mv"):
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", bench_log, flags=re.MULTILINE)
        if len(found) != 1:
            raise DeviceTableError(f"the bench log holds {len(found)} lines of {name}")
        settled[name] = float(found[0])
    pairs = ((operating_point["outp_v"], settled["outp_v"]), (operating_point["outn_v"], settled["outn_v"]),
             (operating_point["shift_v"], settled["shift_mv"] / 1000.0))
    for ours, theirs in pairs:
        if abs(ours - theirs) > AGREEMENT_V:
            raise DeviceTableError(f"the operating point ({ours:.5f} V) is not the bench's settled state "
                                   f"({theirs:.5f} V)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telota.devices", description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/devices", help="run folder (default: build/devices)")
    parser.add_argument("--ispec", default="build/ispec/tt.json")
    parser.add_argument("--table", default="doc/devices_tt.csv")
    arguments = parser.parse_args(argv)
    root = Path.cwd()

    try:
        process = load_process(arguments.ispec)
        if process.corner != CORNER:
            raise DeviceTableError(f"{arguments.ispec} is for {process.corner}, not {CORNER}")
        transistors = core_transistors(root)

        out = Path(arguments.out)
        command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--schematic", "--out", str(out)]
        subprocess.run(command, capture_output=True, text=True)
        folder = out / "spec" / BENCH / CORNER
        deck, log = folder / "run.sp", folder / "run.log"
        if not (deck.is_file() and log.is_file()):
            raise DeviceTableError(f"{' '.join(command)} left no deck and log in {folder}")
        bench_log = log.read_text()
        if any(line.lower().lstrip().startswith("error") for line in bench_log.splitlines()):
            raise DeviceTableError(f"the closed bench refused its state (log {log})")
        place(transistors, deck, root)

        run = folder / "devices.sp"
        run.write_text(operating_deck(deck.read_text(), transistors))
        environment = dict(os.environ, HOME=str((out / "spice").resolve()))
        completed = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True,
                                   env=environment)
        output = completed.stdout + completed.stderr
        (folder / "devices.log").write_text(output)
        if completed.returncode != 0 or re.search(r"(?im)^\s*error", output):
            raise DeviceTableError(f"ngspice failed on {run} (log {folder / 'devices.log'})")
        operating_point = parse_operating_point(output, transistors)
        check_state(operating_point, bench_log)
    except (DeviceTableError, ValueError, OSError) as error:
        sys.exit(f"devices: {error}")

    rows = table_rows(transistors, operating_point, process)
    source = (f"the {BENCH} bench at {CORNER} on the schematic (signoff sim {CONFIG} {BENCH} --corner {CORNER} "
              f"--schematic), operating point by Newton from its held 500 ms settle, Ispec and n of the ACM fit")
    write_table(arguments.table, rows, source)
    print(f"written {arguments.table}")
    for row in rows:
        print(",".join(str(row[column]) for column in COLUMNS))


if __name__ == "__main__":
    main()
