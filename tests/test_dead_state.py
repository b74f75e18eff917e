"""The supply and closed decks must refuse a dead operating point (outputs held at vdd)."""

import os
import re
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

FORCE = "* outputs held at vdd\nVforcep outp vdd 0\nVforcen outn vdd 0\n"


def run_deck(bench, folder, force):
    body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    body = body.replace(".include cir/", f".include {ROOT}/cir/").replace(".include benches/", f".include {ROOT}/benches/")
    # the schematic core keeps the hierarchy that extraction flattens to x1_tail
    body = body.replace("xdut.xcore.x1_tail", "xdut.xcore.x1.tail")
    if force:
        body = body.replace(".control", FORCE + "\n.control", 1)
    deck = folder / "run.sp"
    deck.write_text(f"{bench} dead-state check\n" + HEADER + body)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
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
