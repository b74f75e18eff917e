"""Operating point of the input nodes against a settled transient, over tolerances and op paths.

The mismatch bench gives, for each case, the input-node shifts after reset is
released and 600 ms of settling. Each case's deck is then rerun with reset held
low, once for each tolerance, integration method and op path, in a fresh ngspice
each time. The table goes to doc/op_study.md, which this script writes.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from telota import crossings

CONFIG = "signoff/telota.toml"
CASES = ("tt", "ff", "tt_sample_1", "tt_sample_2", "tt_sample_3")
ABSTOLS = ("1e-12", "1e-14", "1e-15", "1e-16")
METHODS = ("trap", "gear")
ADOPTED = "optran 0 0 0 5u 500m 0"
PATHS = (
    ("Transient op finished", "transient op"),
    ("Source stepping completed", "source stepping"),
    ("gmin stepping completed", "gmin stepping"),
)


def variants():
    for abstol in ABSTOLS:
        for method in METHODS:
            yield f"abstol {abstol}, {method}", f"option reltol=1e-3 abstol={abstol} method={method} trtol=7"
    yield "400 ms transient op, 10 us step", "option reltol=1e-3 abstol=1e-12 method=trap trtol=7\noptran 0 0 0 10u 400m 0"
    yield "500 ms transient op, 5 us step, trtol 1", f"option reltol=1e-3 abstol=1e-12 method=trap trtol=1\n{ADOPTED}"


def study_control(options):
    lines = [".control", options, "op",
             "let shift_p_mv = 1000 * (v(xdut.xp) - v(outn))",
             "let shift_n_mv = 1000 * (v(xdut.xn) - v(outp))",
             "let cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))",
             "print shift_p_mv shift_n_mv cm_mv", ".endc", ".end", ""]
    return "\n".join(lines)


def study_deck(deck, options):
    """The mismatch deck with reset held low and one operating point under options."""
    held, count = re.subn(r"(?m)^Vrst rstd 0 .*$", "Vrst rstd 0 0", deck)
    if count != 1:
        raise ValueError("the mismatch deck has no single Vrst line")
    held = re.sub(r"(?m)^\.options? reltol=.*$", "", held)
    start = held.find(".control")
    if start < 0:
        raise ValueError("the mismatch deck has no control section")
    return held[:start] + study_control(options)


def figures(text):
    return crossings.figures(text)[0]


def parse_op(text):
    """Figures of one operating point and the path by which ngspice reached it."""
    found = figures(text)
    path = "direct"
    for note, name in PATHS:
        if note.lower() in text.lower():
            path = name
            break
    if "shift_p_mv" not in found or "shift_n_mv" not in found:
        found, path = {}, "failed"
    return found, path


def cell(found, path):
    if "shift_p_mv" not in found or "shift_n_mv" not in found:
        return f"no op ({path})"
    return f"{found['shift_p_mv']:.1f} / {found['shift_n_mv']:.1f} ({path})"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/opstudy")
    parser.add_argument("--doc", default="doc/op_study.md")
    parser.add_argument("-j", default="4")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    runs = out / "runs"
    command = ["signoff", "sim", CONFIG, "mismatch", "--corner", "tt,ff", "--samples", "3",
               "-j", arguments.j, "--out", str(runs)]
    subprocess.run(command, capture_output=True, text=True)
    environment = dict(os.environ, HOME=str((runs / "spice").resolve()))

    settled, failures = {}, []
    for case in CASES:
        log = runs / "spec" / "mismatch" / case / "run.log"
        text = log.read_text() if log.exists() else ""
        found = figures(text)
        if "shift_p_mv" not in found or any(line.lower().startswith("error") for line in text.splitlines()):
            failures.append(f"{case}: the mismatch bench gave no settled shift")
        else:
            settled[case] = found

    def study(job):
        case, number, options = job
        folder = runs / "spec" / "mismatch" / case
        target = out / case / f"variant_{number}"
        shutil.copytree(folder, target, dirs_exist_ok=True)
        (target / "run.sp").write_text(study_deck((folder / "run.sp").read_text(), options))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True, text=True,
                                env=environment)
        (target / "run.log").write_text(result.stdout + result.stderr)
        return case, number, parse_op(result.stdout + result.stderr)

    jobs = [(case, number, options) for case in settled for number, (_, options) in enumerate(variants())]
    ops = {}
    with ThreadPoolExecutor(max_workers=int(arguments.j)) as pool:
        for case, number, result in pool.map(study, jobs):
            ops[case, number] = result
    rows = [(case, settled[case]) for case in CASES if case in settled]

    lines = ["# Operating point of the input nodes", "",
             "Written by `make opstudy` (telota/opstudy.py). Each case is first run by "
             f"`{' '.join(command)}`, whose 600 ms transient after reset gives the settled shifts. "
             "Its deck is then rerun with reset held low, once for each row below, each time in a fresh "
             "ngspice. Each cell gives the shifts V(xp) - V(outn) / V(xn) - V(outp) in mV and the path by "
             "which ngspice reached the operating point.", "",
             "| Operating point | " + " | ".join(case for case, _ in rows) + " |",
             "|---|" + "---|" * len(rows),
             "| settled transient | " + " | ".join(
                 f"{found['shift_p_mv']:.1f} / {found['shift_n_mv']:.1f}" for _, found in rows) + " |"]
    for number, (label, _) in enumerate(variants()):
        lines.append(f"| {label} | " + " | ".join(
            cell(*ops[case, number]) if (case, number) in ops else "not run" for case, _ in rows) + " |")
    if failures:
        lines += ["", "Failed cases:", ""] + [f"- {failure}" for failure in failures]
    lines.append("")
    Path(arguments.doc).write_text("\n".join(lines))
    print(f"{len(rows)} of {len(CASES)} cases studied; see {arguments.doc}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
