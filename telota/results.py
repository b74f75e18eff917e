"""Rows, values and worst cases of a sign-off run, and a quick results table from them.

Every row of the configurations' [[spec]] tables is listed with its limit, its worst
value at each corner and the netlist it was judged on. The status is the sign-off's
own, read from the run's spec/table.md beside the values. A row that the run does
not list stands as not run, never left out. The README's table and the datasheet
are written by telota.datasheet, which reads the run through these functions.
"""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("tt", "ss", "ff")


def markers(name):
    return f"<!-- {name} start -->", f"<!-- {name} end -->"


START, END = markers("results")


@dataclass
class Row:
    name: str
    about: str
    unit: str
    low: float = None
    high: float = None
    stretch: bool = False
    samples: int = 0

    def limit(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return ", ".join(parts)

    def worst(self, values):
        """The value that lies furthest toward failing the row."""
        if self.high is not None and self.low is None:
            return max(values)
        if self.low is not None and self.high is None:
            return min(values)
        middle = (self.low + self.high) / 2
        return max(values, key=lambda value: abs(value - middle))


def read_rows(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    config = Path(config)
    if not config.is_file():
        raise ValueError(f"{config}: no such file")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{config}: {error}") from None
    rows = []
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        rows += read_rows(path)
    for spec in data.get("spec", []):
        rows.append(Row(spec["name"], spec.get("about", spec["name"]), spec.get("unit", ""),
                        spec.get("min"), spec.get("max"), spec.get("stretch", False), spec.get("samples", 0)))
    return rows


def extracted_cells(config):
    """Cells that a configuration simulates from their extracted layout."""
    data = tomllib.loads(Path(config).read_text())
    return sorted(cell["name"] for cell in data.get("cell", []) if "layout" in cell and "parasitics" in cell)


def netlist_label(netlist, extracted):
    """The sign-off calls a netlist with extracted cells among schematic ones schematic."""
    if netlist == "schematic" and extracted:
        return f"{', '.join(extracted)} extracted, rest schematic"
    return netlist


def read_values(path):
    """Values of each row at each corner, with the netlist they came from."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values file (row, where, value, netlist)")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            corner = re.split(r"[ _]", record["where"] or "", maxsplit=1)[0]
            if corner not in CORNERS:
                raise ValueError(f"{path}:{number}: place {record['where']!r} names no corner")
            values.setdefault(record["row"], {}).setdefault(corner, []).append((value, record["netlist"]))
    return values


def read_status(path):
    """Status column of the sign-off's spec/table.md, by the row's about text."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or "Status" not in lines[0]:
        raise ValueError(f"{path}: not a sign-off table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{path}: a line with {len(cells)} cells where {len(header)} are expected")
        status[cells[header.index("Row")]] = cells[header.index("Status")]
    return status


def table(rows, values, status, extracted=()):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Netlist | Status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows:
        found = values.get(row.name, {})
        cells, netlists = [], set()
        for corner in CORNERS:
            entries = found.get(corner)
            if not entries:
                cells.append("")
                continue
            worst = row.worst([value for value, _ in entries])
            netlists.update(netlist_label(netlist, extracted) for _, netlist in entries)
            note = f" ({len(entries)} samples)" if row.samples and len(entries) > 1 else ""
            cells.append(f"{worst:.4g} {row.unit}{note}")
        lines.append(f"| {row.about} | {row.limit()} {row.unit} | " + " | ".join(cells)
                     + f" | {', '.join(sorted(netlists))} | {status.get(row.about, 'not run')} |")
    return "\n".join(lines)


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def write_between_markers(path, text, name="results"):
    path = Path(path)
    start, end = markers(name)
    document = path.read_text()
    if document.count(start) != 1 or document.count(end) != 1:
        raise ValueError(f"{path}: needs one {start} and one {end} line")
    head, rest = document.split(start)
    _, tail = rest.split(end)
    path.write_text(f"{head}{start}\n{text}\n{end}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", nargs=2, action="append", metavar=("CONFIG", "VALUES"), required=True,
                        help="a configuration and the spec/values.csv of its sign-off run")
    arguments = parser.parse_args(argv)
    try:
        parts = []
        for config, values_path in arguments.run:
            parts.append(f"From `signoff run {config}` at commit {commit()}.\n\n"
                         + table(read_rows(config), read_values(values_path),
                                 read_status(Path(values_path).with_name("table.md")), extracted_cells(config)))
        print("\n\n".join(parts))
    except (KeyError, ValueError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
