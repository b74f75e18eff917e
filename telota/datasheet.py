"""The telota datasheet and the README's result table, from the last sign-off run of each configuration."""

import argparse
import csv
import hashlib
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

from telota import currents, read_figures, results
from telota.netlist import read_netlist

AMPLIFIER, CORE = "signoff/telota.toml", "signoff/telota_core.toml"
DEVICE_COLUMNS = ("device", "block", "w_um", "l_um", "ng", "id_na", "ic", "gmid_acm", "gmid_sim", "error_pct", "note")
DEVICE_NUMBERS = ("w_um", "l_um", "id_na", "ic", "gmid_acm", "gmid_sim", "error_pct")
# a device with no DC current has no gm/ID, and its note must say why
DEVICE_OPTIONAL = ("gmid_acm", "gmid_sim", "error_pct")
PLOTS = (
    ("closed_gain.png", "Closed-loop differential gain against frequency at tt, ss and ff (closed bench)."),
    ("noise_density.png", "Input-referred noise density against frequency at tt (noise bench)."),
    ("loop_gain.png", "Differential and common-mode loop gain at tt (loop_dm and loop_cm benches)."),
    ("thd_spectrum.png", "Spectrum of the differential output with a 1 kHz sine of 0.8 Vpp at tt (thd bench)."),
    ("startup.png", "Outputs at tt after a 10 us supply ramp with rst released 50 us after the ramp's start, and "
                    "after release from vdd (startup bench). A 1 ms supply ramp with rst held until its end fails at ss, "
                    "where the output common mode stays far above vcm for tens of milliseconds (README, results)."),
    ("telota_core.png", "Layout of telota_core, drawn by `make layout-png`."),
)
PINS = {
    "telota": {
        "inp": ("input", "sensor input, DC-free, coupled through Cin"),
        "inn": ("input", "sensor input, DC-free, coupled through Cin"),
        "outp": ("output", "differential output around vcm, (outp - outn) = 10 (inp - inn) in band"),
        "outn": ("output", "differential output around vcm"),
        "vcm": ("input", "common-mode reference"),
        "iref": ("input", "bias current into the pin"),
        "rst": ("input", "reset, active high, bridges Cf and the pseudo-resistor with a switch and 1 MOhm, "
                        "and switches in more of stage 2"),
        "vdd": ("supply", "positive supply"),
        "vss": ("supply", "ground"),
    },
    "telota_core": {
        "ip": ("input", "non-inverting input of stage 1 (xp)"),
        "in": ("input", "inverting input of stage 1 (xn)"),
        "op": ("output", "OTA output, drives outp"),
        "on": ("output", "OTA output, drives outn"),
        "sp": ("input", "DDA sense input, joined to outp in telota"),
        "sn": ("input", "DDA sense input, joined to outn in telota"),
        "vcm": ("input", "DDA reference and stage-1 tail bypass"),
        "vbp": ("input", "PMOS bias from telota_bias"),
        "vrz": ("input", "gate of the nulling devices, from telota_bias"),
        "rst": ("input", "reset, active high, switches in the stage-2 boost"),
        "vdd": ("supply", "positive supply"),
        "vss": ("supply", "ground"),
    },
}


class Run:
    """One configuration's sign-off run: its rows, values, report and the commit it came from."""

    def __init__(self, config, folder):
        self.config = config
        self.folder = Path(folder)
        self.rows = results.read_rows(config)
        self.values = results.read_values(self.folder / "spec" / "values.csv")
        self.report = read_report(self.folder / "report.json")
        self.extracted = results.extracted_cells(config)
        self.root = self.folder.resolve().parents[2]
        self.commit = commit_of(self.root)
        self.changed = changed_inputs(self.root, self.commit, self.report["inputs"])

    def source(self):
        text = f"`signoff run {self.config}` at commit {self.commit}, verdict {self.report['verdict']}"
        if self.changed:
            text += f", with {', '.join(self.changed)} changed from the commit"
        return text


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    for key in ("verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise ValueError(f"{path}: no {key} in the report")
    if "spec" not in report["checks"] or "items" not in report["checks"]["spec"]:
        raise ValueError(f"{path}: no spec check in the report")
    return report


def commit_of(root):
    result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise ValueError(f"{root}: not a git checkout, so the run names no commit")
    return result.stdout.strip()


def last_change(path):
    result = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(path)], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise ValueError(f"{path}: not committed, so no commit names the run that drew it")
    return result.stdout.strip()


def changed_inputs(root, commit, inputs):
    """Tracked inputs of the run whose content differs from the commit's."""
    changed = []
    for path, digest in sorted(inputs.items()):
        shown = subprocess.run(["git", "-C", str(root), "show", f"{commit}:{path}"], capture_output=True)
        if shown.returncode != 0:
            continue
        if hashlib.sha256(shown.stdout).hexdigest() != digest:
            changed.append(path)
    return changed


def row_status(report, row, measured):
    """The report's own verdict on a row, in words."""
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    if row.stretch:
        prefix = f"stretch row {row.name}, "
        for note in report["checks"]["spec"].get("notes", []):
            if note.startswith(prefix):
                return note[len(prefix):].split(":", 1)[0] + " (stretch)"
        return "stretch, no note in the report"
    item = items.get(row.name)
    if item is None:
        return "not run"
    if item["status"] == "pass":
        return "met"
    status = "missed" if measured else "not measured"
    return f"{status}, pending" if item.get("pending") else status


def margin(row, worst):
    """Distance of the worst value from the limit, negative when the row is missed."""
    sides = []
    if row.low is not None:
        sides.append(worst - row.low)
    if row.high is not None:
        sides.append(row.high - worst)
    return min(sides)


def netlist_words(netlists, extracted):
    words = set()
    for netlist in netlists:
        if netlist == "layout":
            words.add("extracted")
        else:
            words.add(results.netlist_label(netlist, extracted))
    return ", ".join(sorted(words))


def result_table(run):
    lines = ["| Row | Limit | " + " | ".join(results.CORNERS) + " | Margin | Netlist | Status |",
             "|---|---|" + "---|" * len(results.CORNERS) + "---|---|---|"]
    for row in run.rows:
        found = run.values.get(row.name, {})
        cells, netlists, worst_values = [], set(), []
        for corner in results.CORNERS:
            entries = found.get(corner)
            if not entries:
                cells.append("")
                continue
            worst = row.worst([value for value, _ in entries])
            worst_values.append(worst)
            netlists.update(netlist for _, netlist in entries)
            note = f" ({len(entries)} samples)" if row.samples and len(entries) > 1 else ""
            cells.append(f"{worst:.4g} {row.unit}{note}")
        margin_cell = ""
        if worst_values:
            margin_cell = f"{margin(row, row.worst(worst_values)):+.3g} {row.unit}"
        lines.append(f"| {row.about} | {row.limit()} {row.unit} | " + " | ".join(cells)
                     + f" | {margin_cell} | {netlist_words(netlists, run.extracted)}"
                     + f" | {row_status(run.report, row, bool(worst_values))} |")
    return "\n".join(lines)


def read_devices(path):
    """Rows of the device table, every number checked."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != DEVICE_COLUMNS:
        raise ValueError(f"{path}: columns {reader.fieldnames} where {','.join(DEVICE_COLUMNS)} are expected")
    rows = []
    for number, record in enumerate(reader, start=2):
        if None in record or any(record[column] is None for column in DEVICE_COLUMNS):
            raise ValueError(f"{path}: data line {number} has {len(lines[number - 1].split(','))} fields")
        try:
            for column in DEVICE_NUMBERS:
                if column in DEVICE_OPTIONAL and record[column] == "" and record["note"]:
                    continue
                value = float(record[column])
                if not math.isfinite(value):
                    raise ValueError
            if int(record["ng"]) < 1:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}: data line {number} ({record['device']}) has a field that is not a number") from None
        if not record["device"] or not record["block"]:
            raise ValueError(f"{path}: data line {number} names no device or block")
        rows.append(record)
    if not rows:
        raise ValueError(f"{path}: no devices")
    return rows


def device_table(rows):
    lines = ["| Device | Block | W (um) | L (um) | ng | ID (nA) | IC | gm/ID, ACM (1/V) | gm/ID, simulated (1/V) "
             "| Error (%) | Note |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        numbers = [f"{float(row[column]):.4g}" if row[column] else "none" for column in DEVICE_NUMBERS]
        lines.append(f"| {row['device']} | {row['block']} | {numbers[0]} | {numbers[1]} | {row['ng']} | "
                     + " | ".join(numbers[2:]) + f" | {row['note']} |")
    return "\n".join(lines)


def pin_table(cell, cir="cir"):
    subcircuits, _ = read_netlist(Path(cir) / f"{cell}.spice")
    if cell not in subcircuits:
        raise ValueError(f"{cir}/{cell}.spice defines no {cell}")
    described = PINS[cell]
    lines = ["| Pin | Direction | Description |", "|---|---|---|"]
    for port in subcircuits[cell].ports:
        if port not in described:
            raise ValueError(f"{cell} port {port} has no description")
        direction, text = described[port]
        lines.append(f"| {port} | {direction} | {text} |")
    return "\n".join(lines)


def corner_ranges(config):
    data = tomllib.loads(Path(config).read_text())
    included = data.get("include", [])
    corners = list(data.get("corner", []))
    for path in [included] if isinstance(included, str) else included:
        corners += corner_ranges(path)
    if not corners:
        raise ValueError(f"{config}: no corners")
    return corners


def first_value(run, name, corner="tt"):
    entries = run.values.get(name, {}).get(corner)
    if not entries:
        raise ValueError(f"row {name} has no value at {corner}")
    rows = [row for row in run.rows if row.name == name]
    if not rows:
        raise ValueError(f"{run.config} has no row {name}")
    return rows[0].worst([value for value, _ in entries])


NOISE_FIGURES = ("onoise_20k_uv", "onoise_10meg_uv", "onoise_excess_db")


def output_noise(run, corners=("tt", "ss", "ff")):
    """The noise bench's integrated differential output noise at each corner, from the run's logs."""
    found = {}
    for corner in corners:
        log = run.folder / "spec" / "noise" / corner / "run.log"
        if not log.is_file():
            raise ValueError(f"{log}: no such file")
        figures = read_figures(log.read_text())
        missing = [name for name in NOISE_FIGURES if name not in figures]
        if missing:
            raise ValueError(f"{log}: no {', '.join(missing)}")
        found[corner] = [figures[name] for name in NOISE_FIGURES]
    return found


def noise_table(found):
    lines = ["| Corner | 100 Hz to 20 kHz | 100 Hz to 10 MHz | Excess above the band |", "|---|---|---|---|"]
    for corner, (band, wide, excess) in found.items():
        lines.append(f"| {corner} | {band:.0f} uV rms | {wide:.0f} uV rms | {excess:.2f} dB |")
    return "\n".join(lines)


def key_parameters(amplifier, core):
    corners = corner_ranges(amplifier.config)
    supplies = sorted(corner["vdd"] for corner in corners)
    temperatures = sorted(corner["temp"] for corner in corners)
    params = corners[0]["params"]
    area = core.report["figures"].get("telota_core.area_um2")
    if area is None:
        raise ValueError("the core's report holds no telota_core.area_um2")
    return "\n".join([
        "| Parameter | Value |",
        "|---|---|",
        f"| Supply | {supplies[0]:g} to {supplies[-1]:g} V |",
        f"| Temperature | {temperatures[0]:g} to {temperatures[-1]:g} C |",
        f"| Input and output common mode | {params['vcm']:g} V (vcm) |",
        f"| Bias reference | {params['iref'] * 1e9:g} nA into iref |",
        f"| Closed-loop gain at 1 kHz, tt | {first_value(amplifier, 'function_tt'):.4g} dB |",
        f"| Band at tt | {first_value(amplifier, 'band_low'):.3g} Hz to {first_value(amplifier, 'band_high') / 1e3:.3g} kHz |",
        f"| Supply current at tt | {first_value(amplifier, 'supply_current'):.3g} uA |",
        f"| Noise at 10 kHz, tt | {first_value(amplifier, 'noise_10k'):.3g} nV/rtHz |",
        f"| Core area | {area:,.0f} um2 |",
    ])


def current_table(totals, figure):
    lines = ["| Block | Current (uA) | Share |", "|---|---|---|"]
    total = sum(totals.values())
    for block in currents.ORDER:
        lines.append(f"| {block} | {totals[block]:.3g} | {100 * totals[block] / total:.1f} % |")
    lines.append(f"| sum of the blocks | {total:.3g} | |")
    lines.append(f"| supply bench, idd_ua | {figure:.3g} | |")
    return "\n".join(lines)


def document(amplifier, core, block_currents, devices, plot_folder):
    totals, _, figure = block_currents
    area = core.report["figures"]["telota_core.area_um2"]
    wiring = core.report["figures"].get("telota_core.wiring_fF")
    plots = []
    for name, caption in PLOTS:
        if not (Path(plot_folder) / name).is_file():
            raise ValueError(f"{plot_folder}/{name}: no such file (make plots)")
        if name == "telota_core.png":
            caption += f" The picture was last changed at commit {last_change(Path(plot_folder) / name)}."
        plots.append(f"![{name}]({name})\n\n{caption}")
    parts = [
        "<!-- Written by `make datasheet` (telota/datasheet.py), which is committed beside it. Do not edit. -->",
        "# telota datasheet",
        "telota is a fully differential, capacitively coupled amplifier for a low-power capacitive or "
        "piezoresistive sensor on IHP SG13G2. Its input capacitors couple the sensor into the virtual-ground "
        "nodes of a two-stage Miller OTA whose output common mode is held by a differential-difference "
        "amplifier, and the feedback capacitors set a gain of 10.",
        f"This edition is written by `make datasheet` (telota/datasheet.py) from {amplifier.source()} and from "
        f"{core.source()}. The plots are drawn by `make plots` (telota/plots.py), and each names the run "
        "that drew it at its foot.",
        "## Key parameters",
        key_parameters(amplifier, core),
        "## Results",
        "Every row of the two configurations is listed with its worst value at each corner. The typical corner "
        "is tt (1.2 V, 27 C), the slow one ss (1.08 V, 0 C) and the fast one ff (1.32 V, 70 C). The margin is "
        "the distance of the worst value from the limit, negative where the row is missed. An empty cell gave "
        "no value there. The status is the report's own, and every row marked pending stands in signoff/pending "
        "with its reason.",
        "The amplifier's benches simulate telota_core from its extracted layout, with capacitance only, and the "
        "pseudo-resistors and bias from their schematics.",
        results_text(amplifier),
        "The drawn core is judged alone in its own configuration.",
        results_text(core),
        "## Pins",
        "### telota",
        pin_table("telota"),
        "### telota_core",
        pin_table("telota_core"),
        "## Output noise",
        "The noise bench integrates the differential output noise of the closed loop from 100 Hz to 20 kHz and "
        "to 10 MHz. A sampler on the outputs without an anti-alias filter folds the wider band into its own.",
        noise_table(output_noise(amplifier)),
        "## Supply current by block",
        "Each MOS with its drain or source on vdd is charged to the block that holds it. The currents are "
        "printed by a rerun of the supply bench's deck from the amplifier's run at tt, at the end of its "
        "transient, and the sum is checked against the bench's own figure. iref comes from outside and is "
        "not counted.",
        current_table(totals, figure),
        "## Area",
        f"telota_core covers {area:,.0f} um2 in the core's run, with {wiring:,.0f} fF of extracted wiring "
        "capacitance." if wiring is not None else f"telota_core covers {area:,.0f} um2 in the core's run.",
        "## Devices at tt",
        *(["Sizes, operating points and the ACM estimate of gm/ID against the simulated one, from "
           "doc/devices_tt.csv.", device_table(devices)] if devices is not None else
          ["The device table is left out of this edition because doc/devices_tt.csv was not written when it "
           "was made."]),
        "## Plots",
        *plots,
    ]
    return "\n\n".join(parts) + "\n"


def results_text(run):
    return f"From {run.source()}.\n\n{result_table(run)}"


def supply_text(run):
    """The README's opening supply figure, with the run it comes from."""
    return (f"{first_value(run, 'supply_current'):.3g} uA at tt (supply bench, "
            f"`signoff run {run.config}` at commit {run.commit})")


def area_text(core):
    """The README's core area, with the run it comes from."""
    area = core.report["figures"].get("telota_core.area_um2")
    if area is None:
        raise ValueError("the core's report holds no telota_core.area_um2")
    return f"The drawn core covers {area:,.0f} um2 (telota_core.area_um2, `signoff run {core.config}` at commit {core.commit})."


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telota.datasheet", description=__doc__)
    parser.add_argument("--source", default=".", help="the checkout whose build/signoff holds the runs")
    parser.add_argument("--devices", default="doc/devices_tt.csv")
    parser.add_argument("--without-devices", action="store_true",
                        help="leave the device table out and say so, while doc/devices_tt.csv is not written")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--work", default="build/currents", help="folder for the supply rerun")
    arguments = parser.parse_args(argv)
    signoff = Path(arguments.source) / "build" / "signoff"
    try:
        amplifier = Run(AMPLIFIER, signoff / "telota")
        core = Run(CORE, signoff / "telota_core")
        devices = None if arguments.without_devices else read_devices(arguments.devices)
        block_currents = currents.simulate(amplifier.folder, arguments.work)
        text = document(amplifier, core, block_currents, devices, Path(arguments.out).parent)
        results.write_between_markers(arguments.readme, results_text(amplifier) + "\n\n" + results_text(core))
        results.write_between_markers(arguments.readme, supply_text(amplifier), "supply")
        results.write_between_markers(arguments.readme, area_text(core), "area")
        Path(arguments.out).write_text(text)
    except (KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
