import pytest

from telota import results

CONFIG = """
[[spec]]
name = "gain"
about = "Open-loop gain"
figure = "olgain.adm_db"
min = 62
unit = "dB"

[[spec]]
name = "noise"
about = "Noise at 10 kHz"
figure = "noise.vn_10k_nv"
max = 100
unit = "nV/rtHz"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop gain | at least 62 | 63 | dB | ff | 63 | 70 | met on the schematic |
| Noise at 10 kHz | at most 100 | 120 | nV/rtHz | ff | 80 | 120 | missed on the schematic |
"""


def write_run(tmp_path, values):
    config = tmp_path / "telota.toml"
    config.write_text(CONFIG)
    folder = tmp_path / "spec"
    folder.mkdir(exist_ok=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (folder / "table.md").write_text(TABLE)
    return config, folder / "values.csv"


def test_known_table(tmp_path):
    config, values = write_run(tmp_path, "gain,tt,70,dB,schematic\ngain,ff,63,dB,extracted\n"
                                         "noise,tt,80,nV/rtHz,schematic\nnoise,ff,120,nV/rtHz,schematic\n")
    text = results.table(results.read_rows(config), results.read_values(values),
                         results.read_status(values.with_name("table.md")))
    gain = next(line for line in text.splitlines() if line.startswith("| Open-loop gain"))
    noise = next(line for line in text.splitlines() if line.startswith("| Noise"))
    assert "| at least 62 dB | 70 dB |  | 63 dB | extracted, schematic | met on the schematic |" in gain
    assert "| at most 100 nV/rtHz | 80 nV/rtHz |  | 120 nV/rtHz | schematic | missed on the schematic |" in noise


@pytest.mark.parametrize("order", [("3", "7"), ("7", "3")])
def test_worst_of_several_values_in_either_order(tmp_path, order):
    lines = "".join(f"noise,tt,{value},nV/rtHz,schematic\ngain,tt,6{value},dB,schematic\n" for value in order)
    config, values = write_run(tmp_path, lines)
    rows = {row.name: row for row in results.read_rows(config)}
    found = results.read_values(values)
    assert rows["noise"].worst([value for value, _ in found["noise"]["tt"]]) == 7
    assert rows["gain"].worst([value for value, _ in found["gain"]["tt"]]) == 63


def test_two_sided_row_picks_the_value_furthest_from_the_middle():
    row = results.Row("function", "gain", "dB", low=19.5, high=20.5)
    assert row.worst([19.9, 20.3]) == 20.3
    assert row.worst([20.3, 19.6]) == 19.6


def test_row_without_values_is_listed_as_not_run(tmp_path):
    config, values = write_run(tmp_path, "gain,tt,70,dB,schematic\n")
    text = results.table(results.read_rows(config), results.read_values(values), {})
    assert "| Noise at 10 kHz | at most 100 nV/rtHz |  |  |  |  | not run |" in text


def test_missing_or_garbled_input_fails(tmp_path):
    config, values = write_run(tmp_path, "gain,tt,seventy,dB,schematic\n")
    with pytest.raises(ValueError):
        results.read_values(values)
    values.write_text("row,where,value,unit,netlist\ngain,hot,70,dB,schematic\n")
    with pytest.raises(ValueError):
        results.read_values(values)
    with pytest.raises(ValueError):
        results.read_values(tmp_path / "missing.csv")
    values.with_name("table.md").write_text("| Row | Status |\n|---|---|\n| only one cell |\n")
    with pytest.raises(ValueError):
        results.read_status(values.with_name("table.md"))
    assert results.main(["--run", str(config), str(tmp_path / "missing.csv")]) == 1


def test_readme_needs_its_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("intro\n")
    with pytest.raises(ValueError):
        results.write_between_markers(readme, "table")
    readme.write_text(f"intro\n{results.START}\nold\n{results.END}\ntail\n")
    results.write_between_markers(readme, "new")
    assert readme.read_text() == f"intro\n{results.START}\nnew\n{results.END}\ntail\n"


def test_extracted_cells_name_the_mixed_netlist(tmp_path):
    config, values = write_run(tmp_path, "gain,tt,70,dB,schematic\n")
    config.write_text(config.read_text() + '\n[[cell]]\nname = "core"\nlayout = "core.gds"\nparasitics = "c"\n'
                      '\n[[cell]]\nname = "bias"\n')
    assert results.extracted_cells(config) == ["core"]
    text = results.table(results.read_rows(config), results.read_values(values), {}, results.extracted_cells(config))
    assert "| core extracted, rest schematic |" in text
    assert results.netlist_label("layout", ["core"]) == "layout"
    assert results.netlist_label("schematic", []) == "schematic"
