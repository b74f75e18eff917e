import csv
from pathlib import Path

import pytest

from telota import acm, devices
from telota.size import Process

ROOT = Path(__file__).resolve().parent.parent
UT_27C = acm.thermal_voltage(27.0)


@pytest.fixture
def process():
    return Process("tt", 27.0, 1.2, UT_27C, {"nmos": 200e-9, "pmos": 50e-9}, {"nmos": 1.2, "pmos": 1.25},
                   {"nmos": 0.2, "pmos": 0.35})


def transistor(name="XM5p", kind="nmos", w=4.0, length=8.0):
    found = devices.Transistor("telota_stage2", name, kind, w, length, 4)
    found.path = f"xdut.xcore.x2.{name.lower()}"
    return found


def point(current, gm, vds=0.4, vdss=0.1, vsb=0.0, gds=1e-8):
    return {"ids": current, "gm": gm, "gds": gds, "vds": vds, "vdss": vdss, "vsb": vsb}


def test_core_transistors_come_from_cir():
    found = devices.core_transistors(ROOT)
    names = {(device.block, device.name) for device in found}
    assert ("telota_stage1", "XM1p") in names and ("telota_cmfb", "XMc") in names
    assert ("telota_stage2", "XMzn") in names
    pair = next(device for device in found if device.name == "XM1p")
    assert (pair.kind, pair.w, pair.l, pair.ng) == ("pmos", 45.0, 1.5, 5)
    assert not any(device.name.startswith("XRd") for device in found)


def test_paths_follow_the_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\nXdut a b c d e f g h i j k telota_loop\n.end\n")
    found = devices.core_transistors(ROOT)
    devices.place(found, deck, ROOT)
    pair = next(device for device in found if device.name == "XM1p")
    assert pair.path == "xdut.xcore.x1.xm1p"
    assert pair.probe == "@n.xdut.xcore.x1.xm1p.nsg13_lv_pmos"


def test_operating_deck_ends_the_control_section_with_the_operating_point():
    deck = devices.operating_deck("title\nR1 a 0 1k\n.control\ntran 1u 1m\n.endc\n.end\n", [transistor()])
    assert deck.index("tran 1u 1m") < deck.index("\nop\n") < deck.index("print @n.xdut.xcore.x2.xm5p.nsg13_lv_nmos[gm]")
    assert deck.index("[gm]") < deck.index(".endc")
    with pytest.raises(devices.DeviceTableError):
        devices.operating_deck("title\n.end\n", [transistor()])


def test_parse_operating_point():
    device = transistor()
    log = "outp_v = 0.45\noutn_v = 0.451\nshift_v = -0.005\n" + "".join(
        f"{device.probe}[{quantity}] = {value}\n"
        for quantity, value in zip(devices.QUANTITIES, (8e-7, 1.3e-5, 1e-8, 0.5, 0.1, 0.0)))
    found = devices.parse_operating_point(log, [device])
    assert found[device.path]["gm"] == pytest.approx(1.3e-5)
    assert found["outn_v"] == pytest.approx(0.451)
    with pytest.raises(devices.DeviceTableError, match="gds"):
        devices.parse_operating_point(log.replace("[gds] = 1e-08", "[gds] = oops"), [device])
    with pytest.raises(devices.DeviceTableError, match="shift_v"):
        devices.parse_operating_point(log.replace("shift_v", "shift"), [device])


def test_rows_against_acm(process):
    exact, off = transistor("XM5p"), transistor("XM5n")
    ic = 0.8e-6 / (200e-9 * 0.5)
    gmid = acm.gm_over_id(ic, 1.2, UT_27C)
    operating_point = {exact.path: point(0.8e-6, 0.8e-6 * gmid), off.path: point(-0.8e-6, -0.8e-6 * gmid * 0.8)}
    rows = devices.table_rows([exact, off], operating_point, process)
    assert float(rows[0]["ic"]) == pytest.approx(8.0, rel=1e-3)
    assert float(rows[0]["error_pct"]) == pytest.approx(0.0, abs=0.05)
    assert rows[0]["note"] == ""
    assert float(rows[1]["error_pct"]) == pytest.approx(25.0, abs=0.05)
    assert rows[1]["note"]


def test_notes_name_the_cause(process):
    short = transistor("XMsp", "pmos", 80.0, 1.0)
    triode = transistor("XMq", "nmos", 4.0, 8.0)
    operating_point = {short.path: point(4e-7, 4e-7 * 20.0), triode.path: point(1e-7, 1e-7 * 10.0, vds=0.02)}
    rows = devices.table_rows([short, triode], operating_point, process)
    assert "short channel" in rows[0]["note"]
    assert "triode" in rows[1]["note"]


def test_no_current_gives_no_ratio(process):
    nulling = transistor("XMzp", "nmos", 0.7, 2.0)
    rows = devices.table_rows([nulling], {nulling.path: point(1e-16, 1e-12, vds=0.0, gds=4e-6)}, process)
    assert rows[0]["error_pct"] == "" and "250 kOhm" in rows[0]["note"]


def test_state_must_be_the_settled_one():
    log = "outp_v = 4.5e-01\noutn_v = 4.5e-01\nshift_mv = -5.0\n"
    devices.check_state({"outp_v": 0.4502, "outn_v": 0.4501, "shift_v": -0.0052}, log)
    with pytest.raises(devices.DeviceTableError, match="30 mV"):
        devices.check_state({"outp_v": 0.49, "outn_v": 0.45, "shift_v": -0.005}, log)
    with pytest.raises(devices.DeviceTableError, match="settled state"):
        devices.check_state({"outp_v": 0.45, "outn_v": 0.45, "shift_v": -0.008}, log)
    with pytest.raises(devices.DeviceTableError, match="shift_mv"):
        devices.check_state({"outp_v": 0.45, "outn_v": 0.45, "shift_v": -0.005}, "outp_v = 0.45\noutn_v = 0.45\n")


def test_table_file(tmp_path, process):
    device = transistor()
    rows = devices.table_rows([device], {device.path: point(8e-7, 1.3e-5)}, process)
    path = tmp_path / "devices.csv"
    devices.write_table(path, rows, "a test")
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by make devices (python3 -m telota.devices) from a test; do not edit"
    assert lines[1] == ",".join(devices.COLUMNS)
    assert next(csv.DictReader(lines[1:]))["device"] == "XM5p"
