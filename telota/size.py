"""W, L and IC of every telota device from its adopted targets and the ACM relations.

Reads the corner's Ispec and n (build/ispec/CORNER.json, the ACM fit) and
prints SPICE instance lines block by block, each with its IC and the reason
for its size.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from telota import acm

# delvto sigma times sqrt(W L), V um
MISMATCH = {"nmos": 3.9e-3, "pmos": 2.2e-3}

# cap_cmim density, F per um2 and per um of edge
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18

# Rz gm5 on the triode estimate, lowered from the plan's 2.5 with a larger Cc to lower the
# closed-loop shelf above the band as far as the reset-mode margin allows (doc/failures.md)
RZ_GM_PRODUCT = 1.6
LOAD_CAPACITANCE = 1e-12
BETA = 0.074


@dataclass
class Process:
    corner: str
    temperature_c: float
    vdd: float
    ut: float
    ispec_sq: dict
    n: dict
    vt0: dict


def load_process(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} not found: run python3 -m telota.ispec first")
    try:
        data = json.loads(path.read_text())
        process = Process(
            corner=str(data["corner"]),
            temperature_c=float(data["temperature_c"]),
            vdd=float(data["vdd_v"]),
            ut=acm.thermal_voltage(float(data["temperature_c"])),
            ispec_sq={kind: float(data[kind]["ispec_sq_a"]) for kind in ("nmos", "pmos")},
            n={kind: float(data[kind]["n"]) for kind in ("nmos", "pmos")},
            vt0={kind: float(data[kind]["vt0_v"]) for kind in ("nmos", "pmos")},
        )
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: unreadable ({error})") from None
    for kind in ("nmos", "pmos"):
        if not (process.ispec_sq[kind] > 0 and process.n[kind] >= 1.0):
            raise ValueError(f"{path}: {kind} Ispec or n out of range")
    return process


# geometry

def aspect_ratio(current, ic, ispec_sq):
    if not (current > 0 and ic > 0 and ispec_sq > 0):
        raise ValueError("current, IC and Ispec must be positive")
    return current / (ic * ispec_sq)


def finger_count(width_um, finger_um):
    """Whole fingers of the unit width nearest to width_um, at least one."""
    if not (width_um > 0 and finger_um > 0):
        raise ValueError("width and finger width must be positive")
    return max(1, round(width_um / finger_um))


def cmim_side(capacitance):
    """Side of a square cap_cmim, in um, from the area and edge terms of the kit's card."""
    root = (-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE ** 2 + 4 * CMIM_AREA * capacitance)) / (2 * CMIM_AREA)
    return round(root, 2)


def mirror_sigma(kind, ic, areas, process):
    """Current error between devices of the given gate areas at one IC, from threshold mismatch."""
    gmid = acm.gm_over_id(ic, process.n[kind], process.ut)
    return gmid * MISMATCH[kind] * math.sqrt(sum(1.0 / area for area in areas))


# adopted targets

@dataclass(frozen=True)
class Family:
    """A finger unit and the current it carries; every member is a whole number of these fingers."""
    kind: str
    finger_w: float
    l: float
    current: float
    about: str


FAMILIES = {
    "vbp": Family("pmos", 8.0, 4.0, 0.1e-6, "vbp unit"),
    "load": Family("nmos", 1.0, 8.0, 0.2e-6, "nmos load unit"),
    "reference": Family("nmos", 2.0, 4.0, 0.1e-6, "iref unit"),
}


@dataclass(frozen=True)
class Target:
    name: str
    nodes: str
    model: str
    reason: str
    family: str = ""
    current: float = 0.0
    ic: float = 0.0
    l: float = 0.0
    finger_w: float = 0.0
    w: float = 0.0
    ng: int = 1
    segments: int = 1
    capacitance: float = 0.0
    density_of: str = ""
    triode: bool = False
    reset_only: bool = False


def copy(name, nodes, family, current, reason):
    unit = FAMILIES[family]
    return Target(name, nodes, f"sg13_lv_{unit.kind}", reason, family=family, current=current)


def boost(name, nodes, family, current, reason):
    """A copy that conducts only while rst is high."""
    unit = FAMILIES[family]
    return Target(name, nodes, f"sg13_lv_{unit.kind}", reason, family=family, current=current, reset_only=True)


def by_ic(name, nodes, kind, current, ic, length, finger_w, reason):
    return Target(name, nodes, f"sg13_lv_{kind}", reason, current=current, ic=ic, l=length,
                  finger_w=finger_w)


def fixed(name, nodes, model, w, length, reason, ng=1, current=0.0, segments=1):
    return Target(name, nodes, model, reason, current=current, w=w, l=length, ng=ng, segments=segments)


def twin_name(name):
    return name.replace("XRdp", "XRdn") if name.startswith("XRdp") else name[:-1] + "n"


def pair_of(targets):
    """Each target followed by its n-side twin, whose reason is 'same as'."""
    result = []
    for target in targets:
        result.append(target)
        if target.name.endswith("p") or target.name.startswith("XRdp"):
            twin_nodes = target.nodes
            for old, new in (("d1p", "d1n"), ("ip", "in"), ("op", "on"), ("zp", "zn"), ("sp", "sn"),
                             ("tsp", "tsn"), ("trp", "trn"), ("rdp", "rdn"), ("g5p", "g5n"), ("gxp", "gxn"),
                             ("rstbp", "rstbn")):
                twin_nodes = " ".join(new if node == old else node for node in twin_nodes.split())
            twin = Target(**{**target.__dict__, "name": twin_name(target.name), "nodes": twin_nodes,
                             "reason": f"same as {target.name}"})
            result.append(twin)
    return result


STAGE1 = [
    copy("XM0", "tail vbp vdd vdd", "vbp", 2.8e-6, "tail, moderate inversion for 0.1 V of headroom at ss"),
] + pair_of([
    by_ic("XM1p", "d1p ip tail tail", "pmos", 1.4e-6, 1.0, 1.5, 9.0,
          "input pair, short and wide for less gate current per um2, five fingers for the common centroid"),
    copy("XM3p", "d1p cmc vss vss", "load", 1.4e-6, "load on cmc, low W/L for a higher early voltage"),
    fixed("XM2p", "d1p vcm tail tail", "sg13_lv_pmos", 1.0, 10.0,
          "tail bypass, one narrow long finger, so it takes a few nA while the input nodes sit near vcm"),
])

STAGE2 = pair_of([
    copy("XM5p", "op d1p vss vss", "load", 0.6e-6, "common source, load fingers, so d1 tracks cmc"),
    copy("XM6p", "op vbp vdd vdd", "vbp", 0.6e-6, "stage-2 load"),
    Target("XCcp", "zp op", "cap_cmim", "Miller capacitor, bottom plate on the output",
           capacitance=7.5e-12),
    Target("XMzp", "zp vrz d1p vss", "sg13_lv_nmos", "nulling resistor in triode, gate from the vrz "
           "replica stack", l=2.0, finger_w=0.1, triode=True),
    boost("XM5xp", "op g5p vss vss", "load", 0.8e-6,
          "reset boost, at the density of M5 so that d1 and Rz stay, even so that the rows keep their count"),
    boost("XM6xp", "op gxp vdd vdd", "vbp", 0.8e-6, "reset boost load"),
    fixed("XMg5p", "g5p rst d1p vss", "sg13_lv_nmos", 1.0, 1.0, "joins the boost gate to d1 in reset"),
    fixed("XMd5p", "g5p rstbp vss vss", "sg13_lv_nmos", 1.0, 1.0, "holds the boost off"),
    fixed("XMgsp", "gxp rstbp vbp vdd", "sg13_lv_pmos", 1.0, 1.0, "joins the boost load's gate to vbp in reset"),
    fixed("XMgup", "gxp rst vdd vdd", "sg13_lv_pmos", 1.0, 1.0, "holds the boost load off"),
    fixed("XMiup", "rstbp rst vdd vdd", "sg13_lv_pmos", 1.0, 1.0, "inverter on rst, one a side"),
    fixed("XMidp", "rstbp rst vss vss", "sg13_lv_nmos", 1.0, 1.0, "inverter on rst, one a side"),
])

CMFB = pair_of([
    copy("XMtsp", "tsp vbp vdd vdd", "vbp", 0.4e-6, "split DDA tail"),
    copy("XMtrp", "trp vbp vdd vdd", "vbp", 0.4e-6, "split DDA tail"),
    by_ic("XMsp", "cmc sp tsp tsp", "pmos", 0.4e-6, 0.11, 1.0, 10.0,
          "DDA sense side, wide and short for a low source-gate voltage at the 0.65 V peak at ss"),
    by_ic("XMrp", "vss vcm trp trp", "pmos", 0.4e-6, 0.11, 1.0, 10.0,
          "DDA reference side, drain to vss"),
    fixed("XRdp1", "tsp rdp vss", "rhigh", 0.5, 120.0, "degeneration, first of two pieces"),
    fixed("XRdp2", "rdp trp vss", "rhigh", 0.5, 120.0, "degeneration, second piece"),
]) + [
    copy("XMc", "cmc cmc vss vss", "load", 0.8e-6, "cmc diode, both sense drains, load fingers"),
]

BIAS = [
    copy("XM1", "refbottom refbottom vss vss", "reference", 0.1e-6, "takes iref"),
    copy("XM17", "iref iref refbottom vss", "reference", 0.1e-6, "cascode bias diode"),
    copy("XM2", "mirrorbottom refbottom vss vss", "reference", 0.1e-6, "copies iref to the vbp diode"),
    copy("XM18", "vbp iref mirrorbottom vss", "reference", 0.1e-6, "cascode of XM2"),
    copy("XM3", "vbp vbp vdd vdd", "vbp", 0.1e-6, "vbp diode"),
    copy("XM4", "vrz vbp vdd vdd", "vbp", 0.1e-6, "vrz stack current"),
    by_ic("XM5", "vrz vrz zbottom vss", "nmos", 0.1e-6, 2.0, 4.0, 1.0, "vrz top diode"),
    Target("XM6", "zbottom zbottom vss vss", "sg13_lv_nmos",
           "vrz bottom diode at the current density and length of stage-2 M5, so the top diode's source sits at d1",
           current=0.1e-6, l=8.0, finger_w=0.1, density_of="load"),
] + [
    fixed(name, nodes, "sg13_lv_pmos", 1.0, 4.0,
          "vpr line, 5 x 4 um stack of the 1 um finger, a 1/32 copy of vbp at 3.1 nA", current=3.1e-9,
          segments=5)
    for name, nodes in (("XM7", "pr1 vbp vdd vdd"), ("XM19", "pr2 vbp pr1 vdd"), ("XM20", "pr3 vbp pr2 vdd"),
                        ("XM21", "pr4 vbp pr3 vdd"), ("XM8", "vpr vbp pr4 vdd"))
] + [
    fixed("XM9", "vpr vpr prstack vss", "sg13_lv_nmos", 0.9, 40.0,
          "three element sinks as one diode, upper half", ng=3, current=3.1e-9, segments=2),
    fixed("XM10", "prstack vpr vss vss", "sg13_lv_nmos", 0.9, 40.0, "lower half", ng=3, current=3.1e-9,
          segments=2),
    by_ic("XM11", "vsource vsource vdd vdd", "pmos", 1.0e-9, 0.2, 10.0, 1.0,
          "diode for the element sources of both chains, half their width"),
    fixed("XM12", "vsource vpr sourcestack vss", "sg13_lv_nmos", 0.3, 40.0,
          "one element sink feeding the diode, upper half", current=1.0e-9, segments=2),
    fixed("XM13", "sourcestack vpr vss vss", "sg13_lv_nmos", 0.3, 40.0, "lower half", current=1.0e-9, segments=2),
]

PR_ELEMENT = [
    fixed("XM1", "l g m m", "sg13_lv_pmos", 0.3, 2.2, "element half, 0.66 um2 of gate on m"),
    fixed("XM2", "r g m m", "sg13_lv_pmos", 0.3, 2.2, "same as XM1"),
    by_ic("XM3", "vss m y y", "pmos", 1.0e-9, 0.13, 1.8, 0.3, "follower, one finger of the loop width"),
    by_ic("XM6", "z z y y", "pmos", 1.0e-9, 0.0235, 1.3, 0.3, "upper level-shift diode, four loop fingers"),
    by_ic("XM7", "g g z z", "pmos", 1.0e-9, 0.0235, 1.3, 0.3, "lower level-shift diode, four loop fingers"),
    by_ic("XM8", "y vsource vdd vdd", "pmos", 2.0e-9, 0.2, 10.0, 2.0,
          "follower source, long for output resistance across the swing"),
    fixed("XM9", "g vsink sink vss", "sg13_lv_nmos", 0.3, 40.0,
          "1 nA sink, upper half of 0.3u/80u, long for 0.13 nA of leakage at ff", current=1.0e-9, segments=2),
    fixed("XM10", "sink vsink vss vss", "sg13_lv_nmos", 0.3, 40.0, "lower half", current=1.0e-9, segments=2),
]

PR = [
    fixed("XM4", "a rst reset vss", "sg13_lv_nmos", 0.36, 0.3, "reset switch, 19 kOhm at ss"),
    fixed("XR1", "reset b vss", "rhigh", 0.5, 340.0, "reset path, 1.0 MOhm"),
]

LOOP = [
    Target(f"XCi{side}{index}", f"x{side} in{side}", "cap_cmim",
           "input capacitor unit, bottom plate on the input" if index == 1 else f"same as XCi{side}1",
           capacitance=0.2e-12)
    for side in "pn" for index in range(1, 11)
] + [
    Target("XCfp", "xp outn", "cap_cmim", "feedback capacitor, one input unit, bottom plate on the output",
           capacitance=0.2e-12),
    Target("XCfn", "xn outp", "cap_cmim", "same as XCfp", capacitance=0.2e-12),
]

BLOCKS = (("telota_loop", LOOP), ("telota_stage1", STAGE1), ("telota_stage2", STAGE2), ("telota_cmfb", CMFB),
          ("telota_bias", BIAS), ("telota_pr_element", PR_ELEMENT), ("telota_pr", PR))


@dataclass
class Device:
    name: str
    nodes: str
    model: str
    w: float
    l: float
    ng: int
    ic: float
    note: str

    def line(self):
        if self.model == "cap_cmim":
            return f"{self.name} {self.nodes} {self.model} w={self.w:g}u l={self.l:g}u ; {self.note}"
        ng = f" ng={self.ng}" if self.ng > 1 else ""
        ic = f"IC {self.ic:.3g}, " if self.ic > 0 else ""
        return f"{self.name} {self.nodes} {self.model} w={self.w:g}u l={self.l:g}u{ng} ; {ic}{self.note}"


def amps(current):
    return f"{current * 1e6:.3g} uA" if current >= 0.1e-6 else f"{current * 1e9:.3g} nA"


def ic_of(kind, current, w, length, process):
    return current / (process.ispec_sq[kind] * w / length) if current > 0 and kind else 0.0


def stage2_gm(process):
    """gm of M5, a family of load fingers."""
    m5 = next(target for target in STAGE2 if target.name == "XM5p")
    unit = FAMILIES[m5.family]
    ic = ic_of(unit.kind, unit.current, unit.finger_w, unit.l, process)
    return m5.current * acm.gm_over_id(ic, process.n[unit.kind], process.ut)


def realise(target, process):
    """The device a target asks for at this corner's Ispec."""
    kind = target.model.rsplit("_", 1)[-1] if target.model.startswith("sg13_lv_") else ""
    if target.triode:
        return nulling_resistor(target, stage2_gm(process), process)
    if target.family:
        unit = FAMILIES[target.family]
        ng = round(target.current / unit.current)
        if ng < 1 or abs(ng * unit.current - target.current) > 1e-3 * target.current:
            raise ValueError(f"{target.name}: {target.current:g} A is not a whole number of "
                             f"{unit.current:g} A fingers")
        w = ng * unit.finger_w
        ic = ic_of(kind, unit.current, unit.finger_w, unit.l, process)
        note = f"{amps(target.current)}, {ng} x {unit.about} {unit.finger_w:g}u/{unit.l:g}u, {target.reason}"
        return Device(target.name, target.nodes, target.model, w, unit.l, ng, ic, note)
    if target.ic > 0:
        width = aspect_ratio(target.current, target.ic, process.ispec_sq[kind]) * target.l
        ng = finger_count(width, target.finger_w)
        w = round(ng * target.finger_w, 3)
        ic = ic_of(kind, target.current, w, target.l, process)
        note = f"{amps(target.current)}, {target.reason}"
        return Device(target.name, target.nodes, target.model, w, target.l, ng, ic, note)
    if target.density_of:
        unit = FAMILIES[target.density_of]
        density = ic_of(unit.kind, unit.current, unit.finger_w, unit.l, process)
        width = aspect_ratio(target.current, density, process.ispec_sq[kind]) * target.l
        w = round(round(width / target.finger_w) * target.finger_w, 3)
        ic = ic_of(kind, target.current, w, target.l, process)
        note = f"{amps(target.current)}, {target.reason}"
        return Device(target.name, target.nodes, target.model, w, target.l, 1, ic, note)
    if target.capacitance > 0:
        side = round(cmim_side(target.capacitance), 1)
        note = f"{target.capacitance * 1e12:.2g} pF, {target.reason}"
        return Device(target.name, target.nodes, target.model, side, side, 1, 0.0, note)
    if target.w > 0:
        ic = ic_of(kind, target.current, target.w, target.l * target.segments, process)
        return Device(target.name, target.nodes, target.model, target.w, target.l, target.ng, ic,
                      target.reason)
    raise ValueError(f"{target.name}: target gives no size")


def nulling_resistor(target, gm5, process):
    """Triode device of RZ_GM_PRODUCT / gm5 whose forward IC is that of the vrz top diode."""
    diode = realise(next(t for t in BIAS if t.name == "XM5"), process)
    forward_ic = diode.ic
    resistance = RZ_GM_PRODUCT / gm5
    ispec = process.ut / (2 * resistance * (math.sqrt(1 + forward_ic) - 1))
    width = ispec / process.ispec_sq["nmos"] * target.l
    w = round(max(1, round(width / target.finger_w)) * target.finger_w, 2)
    achieved = acm.triode_resistance(process.ispec_sq["nmos"] * w / target.l, forward_ic, process.ut)
    note = (f"{target.reason}, forward IC {forward_ic:.3g} of the top diode, "
            f"{achieved / 1e3:.0f} kOhm = {achieved * gm5:.2f}/gm5")
    if target.reason.startswith("same as"):
        note = target.reason
    return Device(target.name, target.nodes, target.model, w, target.l, 1, 0.0, note)


def size(process):
    devices = {block: [realise(target, process) for target in targets] for block, targets in BLOCKS}
    found = {(block, device.name): device for block in devices for device in devices[block]}
    targets = {(block, target.name): target for block, group in BLOCKS for target in group}

    gm5 = stage2_gm(process)
    pair = found["telota_stage1", "XM1p"]
    gm1 = targets["telota_stage1", "XM1p"].current * acm.gm_over_id(pair.ic, process.n["pmos"], process.ut)
    load, cmc = found["telota_stage1", "XM3p"], found["telota_cmfb", "XMc"]
    sigma = mirror_sigma("nmos", load.ic, (load.w * load.l, cmc.w * cmc.l), process)
    miller = targets["telota_stage2", "XCcp"].capacitance
    core = sum(target.current for (block, _), target in targets.items()
               if block in ("telota_stage1", "telota_stage2", "telota_cmfb") and target.family == "vbp"
               and not target.reset_only)

    lines = [f"* telota sizes at {process.corner} ({process.vdd:g} V, {process.temperature_c:g} C), "
             f"Ut {process.ut * 1e3:.2f} mV",
             f"* Ispec_sq from the ACM fit: nmos {process.ispec_sq['nmos'] * 1e9:.1f} nA (n {process.n['nmos']:.3f}), "
             f"pmos {process.ispec_sq['pmos'] * 1e9:.1f} nA (n {process.n['pmos']:.3f})"]
    for block, _ in BLOCKS:
        lines.append("")
        lines.append(f"* {block}")
        lines.extend(device.line() for device in devices[block])

    lines.append("")
    lines.append(f"* gm1 {gm1 * 1e6:.1f} uS, gm5 {gm5 * 1e6:.1f} uS, sigma(I) of a load against the cmc diode "
                 f"{sigma:.2%}")
    lines.append(f"* crossover beta gm1 / (2 pi Cc) {BETA * gm1 / (2 * math.pi * miller) / 1e3:.0f} kHz, "
                 f"output pole gm5 / (2 pi CL) {gm5 / (2 * math.pi * LOAD_CAPACITANCE) / 1e6:.2f} MHz")
    lines.append(f"* core current from vdd {core * 1e6:.2f} uA, bias not counted")
    return lines


def devices_of(lines):
    """Name, block, W, L and ng of every instance line that size() printed."""
    found = {}
    block = ""
    for line in lines:
        if line.startswith("* telota_"):
            block = line[2:].strip()
            continue
        if not line.startswith("X"):
            continue
        fields = line.split(";", 1)[0].split()
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        found[block, fields[0]] = {
            "model": [field for field in fields if "=" not in field][-1],
            "w": float(parameters["w"].rstrip("u")),
            "l": float(parameters["l"].rstrip("u")),
            "ng": int(parameters.get("ng", 1)),
        }
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telota.size", description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ispec", help="Ispec file (default: build/ispec/CORNER.json)")
    arguments = parser.parse_args(argv)
    path = arguments.ispec or Path("build") / "ispec" / f"{arguments.corner}.json"
    try:
        process = load_process(path)
        lines = size(process)
    except ValueError as error:
        sys.exit(f"size: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
