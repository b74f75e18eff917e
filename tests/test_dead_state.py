"""The supply and closed decks must refuse a dead operating point (outputs held at vdd)."""

import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

HEADER = f"""* tt, 1.2 V, 27 C
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerRES.lib res_typ
.temp 27
.param vdd=1.2 vcm=0.45 iref=100n
"""

CPU_SECONDS = 1800

FORCE = "* outputs held at vdd\nVforcep outp vdd 0\nVforcen outn vdd 0\n"


def flat_to_hierarchical(text):
    return re.sub(r"xdut\.xcore\.x([12])_", r"xdut.xcore.x\1.", text)


def cpu_limit():
    resource.setrlimit(resource.RLIMIT_CPU, (CPU_SECONDS, CPU_SECONDS))


def run_deck(bench, folder, force):
    # the decks and their includes probe the extracted core, whose inner nets are flat
    for include in (ROOT / "benches").glob("*.inc"):
        text = flat_to_hierarchical(include.read_text())
        (folder / include.name).write_text(text)
    body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    body = body.replace(".include cir/", f".include {ROOT}/cir/").replace(".include benches/", f".include {folder}/")
    body = flat_to_hierarchical(body)
    if force:
        body = body.replace(".control", FORCE + "\n.control", 1)
    deck = folder / "run.sp"
    deck.write_text(f"{bench} dead-state check\n" + HEADER + body)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    # The closed deck takes about 7 CPU minutes, and a wall-clock limit failed it on a machine
    # loaded by the sign-off runs, so ngspice is stopped by its CPU time instead.
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                          capture_output=True, text=True, preexec_fn=cpu_limit)
    if done.returncode != 0:
        pytest.fail(f"ngspice stopped with code {done.returncode}: {(done.stdout + done.stderr)[-2000:]}")
    return done.stdout + done.stderr


def errors(log):
    return re.findall(r"(?m)^\s*Error: .*", log)


@pytest.mark.parametrize("bench", ["supply", "closed"])
def test_forced_outputs_fail(bench, tmp_path):
    log = run_deck(bench, tmp_path, force=True)
    assert any("not within 30 mV" in line for line in errors(log)), log[-2000:]


@pytest.mark.parametrize("bench", ["supply", "closed"])
def test_free_outputs_pass(bench, tmp_path):
    log = run_deck(bench, tmp_path, force=False)
    assert errors(log) == [], errors(log)
