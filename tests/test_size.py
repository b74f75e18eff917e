import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from telota import acm, size

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
UT_27C = 0.0258649
SIZED_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "cap_cmim", "rhigh")

# Ispec and n of make ispec at tt (ACM fit); update them with the kit
TT = {"corner": "tt", "vdd_v": 1.2, "temperature_c": 27.0,
      "nmos": {"ispec_sq_a": 199.19e-9, "n": 1.1982, "vt0_v": 0.189},
      "pmos": {"ispec_sq_a": 46.12e-9, "n": 1.1892, "vt0_v": 0.363}}

# devices whose size in cir/ departs from what make size gives at tt
DIFFERENCES = {
    ("telota_stage2", "XMzp"): "cir keeps the 0.7 um chosen before M5 became four 1u/8u load fingers, which "
                               "is 3.3/gm5 on the triode estimate and 307 kOhm (3.9/gm5) in the tt device table",
    ("telota_stage2", "XMzn"): "same as XMzp",
    ("telota_bias", "XM6"): "cir keeps the 0.4 um (IC 10) chosen for the first M5 at IC 9; M5 now runs at "
                            "IC 8, whose density asks 0.5 um, so zbottom sits about 14 mV above d1",
}


@pytest.fixture
def process(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(TT))
    return size.load_process(path)


def cir_devices():
    found = {}
    for path in sorted((ROOT / "cir").glob("*.spice")):
        cell = None
        for line in path.read_text().splitlines():
            fields = line.split(";", 1)[0].split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                cell = fields[1]
            elif fields[0].lower() == ".ends":
                cell = None
            elif fields[0].startswith("X") and cell:
                positional = [field for field in fields if "=" not in field]
                if positional[-1] not in SIZED_MODELS:
                    continue
                parameters = dict(field.split("=", 1) for field in fields if "=" in field)
                found[cell, fields[0]] = {
                    "model": positional[-1],
                    "w": float(parameters["w"].rstrip("u")),
                    "l": float(parameters["l"].rstrip("u")),
                    "ng": int(parameters.get("ng", 1)),
                }
    return found


def test_cir_is_read():
    found = cir_devices()
    assert found["telota_stage1", "XM1p"] == {"model": "sg13_lv_pmos", "w": 45.0, "l": 1.5, "ng": 5}
    assert len(found) > 60


def test_every_device_in_cir_is_sized(process):
    printed = size.devices_of(size.size(process))
    assert set(printed) == set(cir_devices())


def test_sizes_match_cir_or_are_listed(process):
    printed = size.devices_of(size.size(process))
    unexplained, stale = [], []
    for key, drawn in cir_devices().items():
        same = (printed[key]["model"] == drawn["model"] and printed[key]["ng"] == drawn["ng"]
                and printed[key]["w"] == pytest.approx(drawn["w"], abs=1e-6)
                and printed[key]["l"] == pytest.approx(drawn["l"], abs=1e-6))
        if not same and key not in DIFFERENCES:
            unexplained.append((key, printed[key], drawn))
        if same and key in DIFFERENCES:
            stale.append(key)
    assert not unexplained
    assert not stale


def test_family_ic(process):
    lines = size.size(process)
    load = next(line for line in lines if line.startswith("XM3p"))
    expected = 0.2e-6 / (199.19e-9 * 1.0 / 8.0)
    assert float(re.search(r"IC ([\d.]+)", load).group(1)) == pytest.approx(expected, rel=0.005)


def test_pair_ic_from_geometry(process):
    line = next(line for line in size.size(process) if line.startswith("XM1p"))
    assert float(re.search(r"IC ([\d.]+)", line).group(1)) == pytest.approx(1.6e-6 / (46.12e-9 * 30), rel=0.005)


def test_pair_follows_ispec(tmp_path):
    doubled = json.loads(json.dumps(TT))
    doubled["pmos"]["ispec_sq_a"] *= 2
    path = tmp_path / "doubled.json"
    path.write_text(json.dumps(doubled))
    printed = size.devices_of(size.size(size.load_process(path)))
    assert printed["telota_stage1", "XM1p"]["ng"] in (2, 3)
    assert printed["telota_cmfb", "XMsp"]["ng"] == 4


def test_nulling_resistor(process):
    line = next(line for line in size.size(process) if line.startswith("XMzp"))
    product = float(re.search(r"= ([\d.]+)/gm5", line).group(1))
    assert product == pytest.approx(2.5, abs=0.15)


def test_family_refuses_a_part_finger(process):
    target = size.copy("XMx", "a b c d", "vbp", 0.15e-6, "test")
    with pytest.raises(ValueError):
        size.realise(target, process)


def test_aspect_ratio_from_ic():
    # 1 uA at IC 1 with 50 nA per square needs 20 squares
    assert size.aspect_ratio(1e-6, 1.0, 50e-9) == pytest.approx(20.0)
    assert size.aspect_ratio(0.9e-6, 0.3, 200e-9) == pytest.approx(15.0)
    with pytest.raises(ValueError):
        size.aspect_ratio(1e-6, 0.0, 50e-9)


def test_finger_count():
    assert size.finger_count(45.25, 9.0) == 5
    assert size.finger_count(0.2, 1.0) == 1
    assert size.finger_count(86.7, 10.0) == 9
    with pytest.raises(ValueError):
        size.finger_count(0.0, 1.0)


def test_cmim_side():
    side = size.cmim_side(3e-12)
    assert 1.5e-15 * side ** 2 + 40e-18 * 4 * side == pytest.approx(3e-12, rel=1e-3)


def test_mirror_sigma(process):
    gmid = acm.gm_over_id(8.0, 1.1982, UT_27C)
    expected = gmid * 3.9e-3 * math.sqrt(1 / 64 + 1 / 32)
    assert size.mirror_sigma("nmos", 8.0, (64.0, 32.0), process) == pytest.approx(expected, rel=1e-3)


def test_missing_or_garbled_input(tmp_path):
    with pytest.raises(ValueError):
        size.load_process(tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "nmos": {}}')
    with pytest.raises(ValueError):
        size.load_process(garbled)
    completed = subprocess.run([sys.executable, "-m", "telota.size", "--ispec", str(garbled)], cwd=ROOT,
                               capture_output=True, text=True)
    assert completed.returncode != 0
    assert completed.stdout == ""


def test_cli_prints_spice():
    completed = subprocess.run([sys.executable, "-m", "telota.size", "--ispec", str(CASES / "ispec_fixture.json")],
                               cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    assert "XM1p d1p ip tail tail sg13_lv_pmos" in completed.stdout
    assert len(size.devices_of(completed.stdout.splitlines())) == len(cir_devices())
    assert completed.stdout.count(" cap_cmim ") == 25
