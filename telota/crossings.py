"""Shortest benches at the crossings of the specification's ranges, outside CI.

Each case runs through `signoff sim`. The passives case (fast MOS against slow
resistors and capacitors) is no corner of the configuration, so it reruns the
fast corner's deck with the resistor and capacitor libraries of the slow one.
The results go to doc/crossings.md, which this script writes.
"""

import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from telota import read_figures

CONFIG = "signoff/telota.toml"
BENCHES = ("olgain", "closed", "pr")
CASES = (
    ("ss, 70 C", "ss", ["--at", "temp=70"]),
    ("ff, 1.08 V, 0 C", "ff", ["--at", "vdd=1.08", "--at", "temp=0"]),
    ("ff, 1.08 V, 70 C", "ff", ["--at", "vdd=1.08", "--at", "temp=70"]),
)
PASSIVES = "ff MOS, wcs res and cap"
def figures(text):
    """name = number lines of a run log, errors as a list of lines."""
    lines = text.splitlines()
    errors = [line.strip() for line in lines if line.lower().startswith("error")]
    found = read_figures("\n".join(line for line in lines if not line.lower().startswith("error")))
    return found, errors


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"crossings: no commit to name: {result.stderr.strip()}")
    return result.stdout.strip()


def run_case(bench, corner, extra, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)] + extra
    result = subprocess.run(command, capture_output=True, text=True)
    logs = sorted(out.glob(f"spec/{bench}/*/run.log"))
    text = "\n".join(log.read_text() for log in logs)
    found, errors = figures(text)
    if not logs:
        errors.append(f"no run log ({result.stdout.strip().splitlines()[-1:]})")
    return " ".join(command), found, errors, logs


def run_passives(bench, out):
    command, found, errors, logs = run_case(bench, "ff", [], out)
    if not logs:
        return command, found, errors
    folder = logs[0].parent
    rerun = out / "passives"
    shutil.copytree(folder, rerun, dirs_exist_ok=True)
    deck = (rerun / "run.sp").read_text()
    swapped = deck.replace("res_bcs", "res_wcs").replace("cap_bcs", "cap_wcs")
    if swapped == deck:
        return command, {}, ["the fast deck names no bcs resistor or capacitor library"]
    (rerun / "run.sp").write_text(swapped)
    # signoff's own start-up file (threads, OSDI models, source path) is read as HOME's .spiceinit
    environment = dict(os.environ, HOME=str((out / "spice").resolve()))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=rerun, capture_output=True, text=True, env=environment)
    (rerun / "run.log").write_text(result.stdout + result.stderr)
    found, errors = figures(result.stdout + result.stderr)
    return command + ", then run.sp with res_wcs and cap_wcs", found, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--benches", nargs="+", default=list(BENCHES))
    arguments = parser.parse_args(argv)

    def case(bench, label, corner, extra):
        out = Path(arguments.out) / f"{bench}_{corner}_{'_'.join(extra[1::2]) or 'nominal'}"
        command, found, errors, _ = run_case(bench, corner, extra, out)
        return bench, label, command, found, errors

    def passives(bench):
        command, found, errors = run_passives(bench, Path(arguments.out) / f"{bench}_passives")
        return bench, PASSIVES, command, found, errors

    # every run is a single-threaded ngspice, so they go side by side
    with ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        jobs = []
        for bench in arguments.benches:
            jobs += [pool.submit(case, bench, label, corner, extra) for label, corner, extra in CASES]
            jobs.append(pool.submit(passives, bench))
        rows = [job.result() for job in jobs]

    lines = ["# Crossing runs", "",
             "Written by `make crossings` (telota/crossings.py) from the runs listed below, "
             f"at commit {commit()}. "
             "Each row is one run of a block's shortest bench outside the three corners of the configuration.", ""]
    failed = 0
    for bench, label, command, found, errors in rows:
        lines.append(f"## {bench}, {label}")
        lines.append("")
        lines.append(f"Command: `{command}`")
        lines.append("")
        if errors:
            failed += 1
            lines.append("Failed: " + "; ".join(errors[:3]))
        else:
            lines.append(", ".join(f"{name} = {value:.4g}" for name, value in found.items()))
        lines.append("")
    Path(arguments.doc).write_text("\n".join(lines))
    print(f"{len(rows) - failed} of {len(rows)} crossing runs gave figures, {failed} failed; see {arguments.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
