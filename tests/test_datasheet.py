import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from telota import currents, datasheet, results

CASES = Path(__file__).parent / "cases" / "datasheet"


def fixture_run(folder=CASES):
    config = folder / "telota.toml"
    return SimpleNamespace(rows=results.read_rows(config), values=results.read_values(folder / "values.csv"),
                           report=datasheet.read_report(folder / "report.json"),
                           extracted=results.extracted_cells(config))


def line_of(text, start):
    return next(line for line in text.splitlines() if line.startswith(f"| {start} |"))


def test_known_result_table():
    text = datasheet.result_table(fixture_run())
    assert line_of(text, "Open-loop gain") == (
        "| Open-loop gain | at least 62 dB | 70 dB | 65 dB | 63 dB | +1 dB | telota_core extracted, rest schematic | met |")
    assert line_of(text, "Noise at 10 kHz") == (
        "| Noise at 10 kHz | at most 100 nV/rtHz | 80 nV/rtHz |  | 120 nV/rtHz | -20 nV/rtHz "
        "| telota_core extracted, rest schematic | missed |")
    assert line_of(text, "Closed-loop gain at 1 kHz").endswith("| 19.9 dB | 20.3 dB |  | +0.2 dB "
                                                              "| telota_core extracted, rest schematic | met |")
    assert line_of(text, "Model bandwidth error") == (
        "| Model bandwidth error | at most 10 % |  |  |  |  |  | not measured, pending |")
    assert line_of(text, "Offset, worst of 3 samples") == (
        "| Offset, worst of 3 samples | at most 10 mV | 12 mV (3 samples) |  |  | -2 mV "
        "| telota_core extracted, rest schematic | missed on the schematic (stretch) |")


@pytest.mark.parametrize("values", [(19.9, 20.3), (20.3, 19.9)])
def test_margin_of_a_two_sided_row_in_either_order(values):
    row = results.Row("function", "gain", "dB", low=19.5, high=20.5)
    assert datasheet.margin(row, row.worst(list(values))) == pytest.approx(0.2)
    assert datasheet.margin(row, 20.9) == pytest.approx(-0.4)
    assert datasheet.margin(results.Row("n", "n", "", high=100), 80) == 20
    assert datasheet.margin(results.Row("g", "g", "", low=62), 60) == -2


def test_layout_netlist_reads_extracted():
    assert datasheet.netlist_words({"layout"}, ["telota_core"]) == "extracted"
    assert datasheet.netlist_words({"schematic"}, []) == "schematic"


def test_row_left_out_of_the_report_is_not_run():
    run = fixture_run()
    run.report["checks"]["spec"]["items"] = [item for item in run.report["checks"]["spec"]["items"]
                                             if item["name"] != "gain"]
    assert line_of(datasheet.result_table(run), "Open-loop gain").endswith("| not run |")


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(ValueError):
        datasheet.read_report(tmp_path / "report.json")
    (tmp_path / "report.json").write_text("{\"verdict\": \"PASS\",")
    with pytest.raises(ValueError):
        datasheet.read_report(tmp_path / "report.json")
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "PASS", "figures": {}, "inputs": {},
                                                      "checks": {"lvs": {}}}))
    with pytest.raises(ValueError):
        datasheet.read_report(tmp_path / "report.json")


def test_known_device_table():
    rows = datasheet.read_devices(CASES / "devices_tt.csv")
    assert [row["device"] for row in rows] == ["XM1p", "XM0"]
    text = datasheet.device_table(rows)
    assert "| XM1p | stage1 | 45 | 1.5 | 5 | 1600 | 0.9 | 22.1 | 21.5 | 2.8 | input pair |" in text
    assert "| XM0 | stage1 | 256 | 4 | 32 | 3200 | 1.1 | 21 | 20.2 | 4 | tail, moderate inversion |" in text


def test_device_without_current_needs_its_reason(tmp_path):
    header = ",".join(datasheet.DEVICE_COLUMNS) + "\n"
    explained = tmp_path / "explained.csv"
    explained.write_text(header + "XMzp,stage2,0.7,2,1,0.0002,3e-06,,,,no DC current\n")
    text = datasheet.device_table(datasheet.read_devices(explained))
    assert "| XMzp | stage2 | 0.7 | 2 | 1 | 0.0002 | 3e-06 | none | none | none | no DC current |" in text
    bare = tmp_path / "bare.csv"
    bare.write_text(header + "XMzp,stage2,0.7,2,1,0.0002,3e-06,,,,\n")
    with pytest.raises(ValueError, match="not a number"):
        datasheet.read_devices(bare)


def test_missing_or_garbled_device_table_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        datasheet.read_devices(tmp_path / "devices_tt.csv")
    with pytest.raises(ValueError, match="not a number"):
        datasheet.read_devices(CASES / "devices_garbled.csv")
    short = tmp_path / "short.csv"
    short.write_text(",".join(datasheet.DEVICE_COLUMNS) + "\nXM1p,stage1,45,1.5,5,1600\n")
    with pytest.raises(ValueError, match="fields"):
        datasheet.read_devices(short)
    renamed = tmp_path / "renamed.csv"
    renamed.write_text((CASES / "devices_tt.csv").read_text().replace("gmid_sim", "gm_id"))
    with pytest.raises(ValueError, match="columns"):
        datasheet.read_devices(renamed)
    header = tmp_path / "header.csv"
    header.write_text("# only a comment\n" + ",".join(datasheet.DEVICE_COLUMNS) + "\n")
    with pytest.raises(ValueError, match="no devices"):
        datasheet.read_devices(header)


def test_pins_need_a_description(tmp_path):
    (tmp_path / "telota.spice").write_text(".subckt telota inp inn outp outn vcm iref rst vdd vss spare\n.ends\n")
    with pytest.raises(ValueError, match="spare"):
        datasheet.pin_table("telota", tmp_path)
    (tmp_path / "telota.spice").write_text(".subckt telota inp vdd\n.ends\n")
    assert datasheet.pin_table("telota", tmp_path).splitlines()[2].startswith("| inp | input |")


def test_supply_devices_by_block():
    blocks = currents.supply_devices(CASES / "supply_deck.sp")
    assert blocks == {
        "n.xdut.xcore.xtail.nsg13_lv_pmos": "stage 1",
        "n.xdut.xcore.xm6.nsg13_lv_pmos": "stage 2",
        "n.xdut.xcore.xdda.nsg13_lv_pmos": "cmfb",
        "n.xdut.xcore.xdummy.nsg13_lv_pmos": "cmfb",
        "n.xdut.xbias.xm3.nsg13_lv_pmos": "telota_bias",
        "n.xdut.xpr.xm1.nsg13_lv_pmos": "telota_pr",
    }


def test_probe_deck_prints_before_the_last_endc():
    deck = currents.probe_deck(".control\nop\n.endc\n.control\ntran 1u 1m\n.endc\n.end\n", ["n.x1.nmos"])
    assert deck.endswith("tran 1u 1m\nprint @n.x1.nmos[ids]\n.endc\n.end\n")
    with pytest.raises(ValueError):
        currents.probe_deck("no control\n.end\n", ["n.x1.nmos"])


def test_known_currents_by_block():
    blocks = currents.supply_devices(CASES / "supply_deck.sp")
    log = "\n".join([
        "@n.xdut.xcore.xtail.nsg13_lv_pmos[ids] = 3.0e-06",
        "@n.xdut.xcore.xm6.nsg13_lv_pmos[ids] = -1.5e-06",
        "@n.xdut.xcore.xdda.nsg13_lv_pmos[ids] = 1.0e-06",
        "@n.xdut.xcore.xdummy.nsg13_lv_pmos[ids] = 0",
        "@n.xdut.xbias.xm3.nsg13_lv_pmos[ids] = 2.0e-07",
        "@n.xdut.xpr.xm1.nsg13_lv_pmos[ids] = 1.0e-08",
        "idd_ua = 5.75",
    ])
    found, figure = currents.read_printed(log, blocks)
    totals, counts = currents.by_block(found, blocks, figure)
    assert totals["stage 1"] == pytest.approx(3.0)
    assert totals["stage 2"] == pytest.approx(1.5)
    assert totals["cmfb"] == pytest.approx(1.0)
    assert totals["telota_bias"] == pytest.approx(0.2)
    assert totals["telota_pr"] == pytest.approx(0.01)
    assert counts["cmfb"] == 2
    with pytest.raises(ValueError, match="add up"):
        currents.by_block(found, blocks, 2 * figure)
    with pytest.raises(ValueError, match="no current printed"):
        currents.read_printed(log.replace("xm6", "xm7"), blocks)
    with pytest.raises(ValueError, match="idd_ua"):
        currents.read_printed(log.replace("idd_ua", "idd"), blocks)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        currents.simulate(tmp_path, tmp_path / "work")
    assert datasheet.main(["--source", str(tmp_path), "--out", str(tmp_path / "datasheet.md"),
                           "--readme", str(tmp_path / "README.md")]) == 1
    assert not (tmp_path / "datasheet.md").exists()


def test_missing_plot_fails(tmp_path):
    run = fixture_run()
    with pytest.raises(ValueError, match="make plots"):
        datasheet.document(run, run, ({}, {}, 0.0), None, tmp_path)


def supply_run(values):
    return SimpleNamespace(rows=[results.Row("supply_current", "Supply current", "uA", high=10)],
                           values=values, config="signoff/telota.toml", commit="abc1234")


def test_supply_text_names_its_run():
    text = datasheet.supply_text(supply_run({"supply_current": {"tt": [(6.69, "schematic")]}}))
    assert text == "6.69 uA at tt (supply bench, `signoff run signoff/telota.toml` at commit abc1234)"


def test_supply_text_without_a_value_fails():
    with pytest.raises(ValueError, match="no value at tt"):
        datasheet.supply_text(supply_run({"supply_current": {"ss": [(6.1, "schematic")]}}))


def test_area_text_names_its_run():
    core = SimpleNamespace(report={"figures": {"telota_core.area_um2": 41585.2}},
                           config="signoff/telota_core.toml", commit="abc1234")
    assert datasheet.area_text(core) == ("The drawn core covers 41,585 um2 (telota_core.area_um2, "
                                         "`signoff run signoff/telota_core.toml` at commit abc1234).")


def test_area_text_without_the_figure_fails():
    core = SimpleNamespace(report={"figures": {"telota_core.width_um": 168.8}},
                           config="signoff/telota_core.toml", commit="abc1234")
    with pytest.raises(ValueError, match="area_um2"):
        datasheet.area_text(core)


def test_named_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("draws\n<!-- supply start -->\nold\n<!-- supply end -->\nfrom 1.2 V\n")
    results.write_between_markers(readme, "new", "supply")
    assert readme.read_text() == "draws\n<!-- supply start -->\nnew\n<!-- supply end -->\nfrom 1.2 V\n"
    with pytest.raises(ValueError, match="results start"):
        results.write_between_markers(readme, "table")


def noise_run(tmp_path, logs):
    for corner, text in logs.items():
        folder = tmp_path / "spec" / "noise" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return SimpleNamespace(folder=tmp_path)


def test_known_output_noise(tmp_path):
    run = noise_run(tmp_path, {"tt": "onoise_20k_uv = 290.6\nonoise_10meg_uv = 374.5\nonoise_excess_db = 2.2\n",
                               "ff": "onoise_20k_uv = 485.3\nonoise_10meg_uv = 556.6\nonoise_excess_db = 1.19\n"})
    found = datasheet.output_noise(run, corners=("tt", "ff"))
    assert found == {"tt": [290.6, 374.5, 2.2], "ff": [485.3, 556.6, 1.19]}
    table = datasheet.noise_table(found)
    assert "| tt | 291 uV rms | 374 uV rms | 2.20 dB |" in table
    assert "| ff | 485 uV rms | 557 uV rms | 1.19 dB |" in table


def test_missing_or_garbled_noise_log_fails(tmp_path):
    run = noise_run(tmp_path, {"tt": "onoise_20k_uv = 290.6\nonoise_excess_db = 2.2\n"})
    with pytest.raises(ValueError, match="onoise_10meg_uv"):
        datasheet.output_noise(run, corners=("tt",))
    with pytest.raises(ValueError, match="no such file"):
        datasheet.output_noise(run, corners=("ss",))
