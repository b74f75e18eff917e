"""Every device in cir/ is of the specification's set: sg13_lv MOS, cap_cmim and the kit's resistors."""

from pathlib import Path

import pytest

from telota.netlist import read_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rsil", "rhigh", "rppd"}
# the kit's wiring capacitance, which carries the schematic's estimated wire loads and is no drawn device
WIRE_LOAD = "cparasitic"


def foreign_devices(path):
    """Instances of one file, includes not followed, whose cell is neither a subcircuit of cir/ nor in the set."""
    own = set()
    for spice in sorted((ROOT / "cir").glob("*.spice")):
        own |= set(read_netlist(spice)[0])
    subcircuits, top = read_netlist(path, follow=False)
    found = []
    for cell in [*subcircuits.values(), None]:
        for instance in cell.instances if cell else top:
            if instance.cell in own or instance.cell in DEVICES or instance.cell == WIRE_LOAD:
                continue
            found.append(f"{Path(path).name}: {instance.name} is {instance.cell}")
    return found


@pytest.mark.parametrize("path", sorted((ROOT / "cir").glob("*.spice")), ids=lambda path: path.name)
def test_cir_holds_only_the_device_set(path):
    assert foreign_devices(path) == []


def test_foreign_devices_are_named_with_their_file():
    found = foreign_devices(CASES / "device_set_foreign.spice")
    assert found == ["device_set_foreign.spice: xm2 is sg13_hv_nmos",
                     "device_set_foreign.spice: r1 is r",
                     "device_set_foreign.spice: m3 is m"]


def test_missing_file_fails():
    with pytest.raises(ValueError, match="no such file"):
        foreign_devices(CASES / "no_such_netlist.spice")
