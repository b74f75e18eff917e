"""Specific current, slope factor and the kit facts that sizing needs, from ngspice.

Ispec and n are those of the ACM form used for sizing,
gm/ID = 2 / (n Ut (sqrt(1 + IC) + 1)), whose weak-inversion plateau 1/(n Ut)
meets its strong-inversion asymptote at ID = 4 Ispec. Two constructions are
made on the simulated gm/ID curve of a 10 um x 10 um device. The fit adjusts
the whole ACM curve between 35 % and 95 % of the measured plateau (IC of about
0.2 to 20), the range that sizing uses, and its Ispec is the one sizing reads.
The crossing construction takes the measured plateau and moves a line of slope
-1/2 down in current until it meets the curve, and gives a quarter of the
current where that line crosses the plateau. Its n comes from the measured
plateau alone, which gate leakage and the drift of n with gate voltage bias by
a few percent.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from telota import acm, read_wrdata

PDK_NAME = "ihp-sg13g2"


@dataclass(frozen=True)
class Corner:
    name: str
    mos_lib: str
    vdd: float
    temperature_c: float


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 27.0),
    "ss": Corner("ss", "mos_ss", 1.08, 0.0),
    "ff": Corner("ff", "mos_ff", 1.32, 70.0),
}

SWEEP_W_UM = 10.0
SWEEP_L_UM = 10.0
SWEEP_START_V = -0.3
SWEEP_VDS_V = 0.6
SWEEP_STEP_V = 0.001

GATE_W_UM = 45.0
GATE_L_UM = 2.2
GATE_V = 0.45
GATE_DRAIN_V = 0.35
GATE_SOURCE_CURRENT = 1e-6

NOISE_CURRENT = 1e-6
NOISE_FREQUENCY = 1e4
NOISE_FIT_BAND = (100.0, 1e6)

WINDOW = (0.35, 0.95)


class CharacterizationError(RuntimeError):
    pass


# gm/ID and the ACM fit

def _sweep_arrays(gate_voltage, drain_current, minimum):
    """A sweep as two float arrays, refused unless 1-D, of equal length, at least minimum long and finite."""
    gate_voltage = np.asarray(gate_voltage, dtype=float)
    drain_current = np.asarray(drain_current, dtype=float)
    if gate_voltage.ndim != 1 or gate_voltage.shape != drain_current.shape or gate_voltage.size < minimum:
        raise ValueError(f"gate voltage and drain current must be equal 1-D arrays of at least {minimum} points")
    if not (np.all(np.isfinite(gate_voltage)) and np.all(np.isfinite(drain_current))):
        raise ValueError("sweep holds a value that is not finite")
    return gate_voltage, drain_current


def gm_over_id_from_sweep(gate_voltage, drain_current):
    gate_voltage, drain_current = _sweep_arrays(gate_voltage, drain_current, 3)
    if np.any(drain_current <= 0):
        raise ValueError("sweep holds a drain current that is zero or negative")
    if np.any(np.diff(gate_voltage) <= 0):
        raise ValueError("gate voltage must rise strictly")
    return np.gradient(np.log(drain_current), gate_voltage)


def _curve_arrays(drain_current, gmid, temperature_c):
    """A gm/ID curve in rising current, refused when it is short, not finite, not monotonic or above 1/Ut."""
    drain_current = np.asarray(drain_current, dtype=float)
    gmid = np.asarray(gmid, dtype=float)
    if drain_current.ndim != 1 or drain_current.shape != gmid.shape:
        raise ValueError("drain current and gm/ID must be 1-D arrays of equal length")
    if drain_current.size < 10:
        raise ValueError(f"{drain_current.size} points are too few for a gm/ID curve")
    if not (np.all(np.isfinite(drain_current)) and np.all(np.isfinite(gmid))):
        raise ValueError("gm/ID curve holds a value that is not finite")
    if np.any(drain_current <= 0) or np.any(gmid <= 0):
        raise ValueError("gm/ID curve holds a current or gm/ID that is zero or negative")
    if drain_current[0] > drain_current[-1]:
        drain_current, gmid = drain_current[::-1], gmid[::-1]
    if np.any(np.diff(drain_current) <= 0):
        raise ValueError("drain current does not rise monotonically along the curve")
    ut = acm.thermal_voltage(temperature_c)
    if gmid.max() * ut >= 1.0:
        raise ValueError(f"gm/ID reaches {gmid.max():.4g} 1/V, above the thermal limit 1/Ut")
    return drain_current, gmid, ut


def _check_reach(drain_current, ispec):
    lowest = drain_current[0] / ispec
    highest = drain_current[-1] / ispec
    if lowest > 0.05:
        raise ValueError(f"sweep starts at IC = {lowest:.3g} and never reaches weak inversion (IC <= 0.05)")
    if highest < 20.0:
        raise ValueError(f"sweep ends at IC = {highest:.3g} and never reaches strong inversion (IC >= 20)")


def crossing_ispec(drain_current, gmid, temperature_c):
    """Ispec (A, for the swept W/L) and n from the crossing of the two asymptotes of a gm/ID curve.

    The plateau is the highest gm/ID. The strong-inversion asymptote is the
    line plateau * sqrt(Icross / ID), lowered in Icross until it meets the
    curve, so Icross is the largest ID (gm/ID / plateau)^2 along it, and
    Ispec = Icross / 4. An ACM curve meets its asymptote only at infinite IC,
    so a curve that stops at IC = N gives 4 N / (sqrt(1 + N) + 1)^2 of Ispec.
    """
    drain_current, gmid, ut = _curve_arrays(drain_current, gmid, temperature_c)
    plateau = float(gmid.max())
    crossing = drain_current * (gmid / plateau) ** 2
    touch = int(np.argmax(crossing))
    ispec = float(crossing[touch]) / 4.0
    _check_reach(drain_current, ispec)
    if touch <= int(np.argmax(gmid)):
        raise ValueError("the strong-inversion line meets the curve at or below its plateau")
    return {
        "ispec": ispec,
        "n": 1.0 / (ut * plateau),
        "touch_current": float(drain_current[touch]),
        "touch_ic": float(drain_current[touch]) / ispec,
    }


def extract_ispec(drain_current, gmid, temperature_c, window=WINDOW):
    """Ispec (A, for the swept W/L) and n from an ACM fit of a gm/ID curve against drain current.

    Raises ValueError when the curve is empty, not finite, not monotonic in
    current, above the thermal limit 1/Ut, or does not reach from weak
    inversion (IC <= 0.05) to strong inversion (IC >= 20).
    """
    drain_current, gmid, ut = _curve_arrays(drain_current, gmid, temperature_c)

    # fit window below the measured plateau, reached from the strong-inversion end
    peak = int(np.argmax(gmid))
    ratio = gmid / gmid[peak]
    inside = np.zeros(gmid.size, dtype=bool)
    for index in range(gmid.size - 1, peak, -1):
        if ratio[index] > window[1]:
            break
        inside[index] = ratio[index] >= window[0]
    if np.count_nonzero(inside) < 8:
        raise ValueError("fewer than 8 points fall between "
                         f"{window[0]:.2f} and {window[1]:.2f} of the gm/ID plateau")
    current = drain_current[inside]
    measured = gmid[inside]

    # Gauss-Newton on ln n and ln Ispec, from the plateau and the median point
    n_peak = 1.0 / (ut * gmid[peak])
    root = 2.0 / (n_peak * ut * measured) - 1.0
    parameters = np.array([np.log(n_peak), np.log(np.median(current / (root * root - 1.0)))])
    for _ in range(100):
        n, ispec = np.exp(parameters)
        ic = current / ispec
        s = np.sqrt(1.0 + ic)
        residual = np.log(measured) - np.log(2.0 / (n * ut * (s + 1.0)))
        jacobian = np.column_stack([np.ones_like(ic), -ic / (2.0 * s * (s + 1.0))])
        step, *_ = np.linalg.lstsq(jacobian, -residual, rcond=None)
        parameters += step
        if np.max(np.abs(step)) < 1e-12:
            break
    else:
        raise ValueError("ACM fit does not converge")
    n, ispec = (float(value) for value in np.exp(parameters))
    if not n >= 1.0:
        raise ValueError(f"ACM fit gives n = {n:.3f}, below 1")
    model = acm.gm_over_id(current / ispec, n, ut)

    _check_reach(drain_current, ispec)

    return {
        "ispec": ispec,
        "n": n,
        "n_peak": float(n_peak),
        "window_ic": [float(current[0] / ispec), float(current[-1] / ispec)],
        "fit_error": float(np.max(np.abs(measured / model - 1.0))),
    }


def usable_range(gate_voltage, drain_current, temperature_c):
    """Drop the low end of a sweep where leakage bends gm/ID.

    The sweep is walked down from its highest gate voltage. Past the first
    maximum of gm/ID the walk stops where gm/ID leaves 90 % to 102 % of that
    maximum: a leakage floor flattens the current below it, and gate leakage
    taken at the source cancels the channel current and lifts gm/ID above it.
    """
    gate_voltage, drain_current = _sweep_arrays(gate_voltage, drain_current, 10)
    positive = np.flatnonzero(drain_current <= 0)
    first = positive[-1] + 1 if positive.size else 0
    if gate_voltage.size - first < 10:
        raise ValueError("sweep current is not positive")
    gmid = gm_over_id_from_sweep(gate_voltage[first:], drain_current[first:])
    limit = 1.0 / acm.thermal_voltage(temperature_c)

    reference = None
    start = gmid.size - 1
    for index in range(gmid.size - 2, -1, -1):
        value = gmid[index]
        if value >= limit:
            break
        if reference is None and value < gmid[index + 1]:
            reference = gmid[index + 1]
        if reference is not None and not 0.9 * reference <= value <= 1.02 * reference:
            break
        start = index
    return gate_voltage[first + start:], drain_current[first + start:]


def gate_voltage_at(current, gate_voltage, drain_current):
    return float(np.interp(np.log(current), np.log(drain_current), gate_voltage))


# flicker and thermal parts of a gate-referred noise spectrum

def split_noise(frequency, density, at=NOISE_FREQUENCY, band=NOISE_FIT_BAND):
    """Fit S(f) = K / f^a + W over the band and return the flicker part at `at`.

    density is in V/rtHz. Returns (flicker V/rtHz, white V/rtHz, exponent a).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 5:
        raise ValueError("noise spectrum must be two equal 1-D arrays of at least 5 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))) or np.any(density <= 0):
        raise ValueError("noise spectrum holds a value that is not finite or not positive")
    selected = (frequency >= band[0]) & (frequency <= band[1])
    covered = frequency.min() <= band[0] * 1.001 and frequency.max() >= band[1] * 0.999
    if not covered or np.count_nonzero(selected) < 5 or not band[0] <= at <= band[1]:
        raise ValueError(f"noise spectrum does not cover {band[0]:g} Hz to {band[1]:g} Hz")
    f = frequency[selected]
    power = density[selected] ** 2

    best = None
    for exponent in np.arange(0.6, 1.4001, 0.002):
        basis = np.column_stack([f ** -exponent, np.ones_like(f)]) / power[:, None]
        coefficients, *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
        residual = np.sum((basis @ coefficients - 1.0) ** 2)
        if best is None or residual < best[0]:
            best = (residual, exponent, coefficients)
    _, exponent, (k, white) = best
    if not (k > 0 and white > 0):
        raise ValueError("noise fit gives a flicker or white part that is not positive")
    return float(np.sqrt(k * at ** -exponent)), float(np.sqrt(white)), float(exponent)


# ngspice decks

def _header(title, corner, pdk_root):
    models = Path(pdk_root) / PDK_NAME / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return (f"{title}, corner {corner.name}\n"
            f".lib {models} {corner.mos_lib}\n"
            f".temp {corner.temperature_c:g}\n")


def sweep_deck(corner, pdk_root):
    return _header("ispec sweep of 10u/10u sg13_lv nmos and pmos", corner, pdk_root) + f"""
vdsn dn 0 {SWEEP_VDS_V}
vgsn gn 0 0
vsn sn 0 0
XMN dn gn sn 0 sg13_lv_nmos w={SWEEP_W_UM:g}u l={SWEEP_L_UM:g}u ng=1

vdd vdd 0 {corner.vdd}
vsp vdd sp 0
vsgp sp gp 0
vdp dp 0 {corner.vdd - SWEEP_VDS_V:.4f}
XMP dp gp sp vdd sg13_lv_pmos w={SWEEP_W_UM:g}u l={SWEEP_L_UM:g}u ng=1

* channel current is taken at the source and |VDS| kept at 0.6 V, so drain junction
* leakage and gate-drain tunnelling stay out of the weak-inversion gm/ID
.control
set num_threads=1
dc vgsn {SWEEP_START_V} {corner.vdd} {SWEEP_STEP_V}
let id_n = i(vsn)
wrdata nmos_sweep.txt id_n
dc vsgp {SWEEP_START_V} {corner.vdd} {SWEEP_STEP_V}
let id_p = i(vsp)
wrdata pmos_sweep.txt id_p
.endc
.end
"""


def gate_deck(corner, pdk_root):
    return _header("gate current of one input device", corner, pdk_root) + f"""
vg g 0 {GATE_V}
vd d 0 {GATE_DRAIN_V}
is 0 s dc {GATE_SOURCE_CURRENT:g}
XM1 d g s s sg13_lv_pmos w={GATE_W_UM:g}u l={GATE_L_UM:g}u ng=1

.control
set num_threads=1
op
let gate_current = i(vg)
let drain_current = i(vd)
let source_voltage = v(s)
echo "gate_current = $&gate_current"
echo "drain_current = $&drain_current"
echo "source_voltage = $&source_voltage"
.endc
.end
"""


def noise_deck(corner, pdk_root, kind, gate_source_v):
    # the drain is fed through a large inductor, which is noiseless and sets no DC drop
    if kind == "nmos":
        devices = f"""vgs g 0 dc {gate_source_v:.6f} ac 1
vdd dd 0 {SWEEP_VDS_V}
lload d dd 1g
XM1 d g 0 0 sg13_lv_nmos w={SWEEP_W_UM:g}u l={SWEEP_L_UM:g}u ng=1
"""
    else:
        devices = f"""vdd s 0 {corner.vdd}
vgs g 0 dc {corner.vdd - gate_source_v:.6f} ac 1
vdrain dd 0 {corner.vdd - SWEEP_VDS_V:.4f}
lload d dd 1g
XM1 d g s s sg13_lv_pmos w={SWEEP_W_UM:g}u l={SWEEP_L_UM:g}u ng=1
"""
    return _header(f"gate-referred noise of a 10u/10u sg13_lv {kind}", corner, pdk_root) + f"""
{devices}
.control
set num_threads=1
op
let drain_current = -i(vdd)
echo "drain_current = $&drain_current"
noise v(d) vgs dec 20 10 10meg
setplot noise1
wrdata noise_{kind}.txt inoise_spectrum
.endc
.end
"""


# running ngspice

FAILURE_PATTERNS = ("transient op", "timestep too small", "simulation interrupted", "no simulations run",
                    "error:", "fatal")


def prepare_run_folder(folder, pdk_root):
    source = Path(pdk_root) / PDK_NAME / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise CharacterizationError(f"{source} not found: is PDK_ROOT right?")
    folder.mkdir(parents=True, exist_ok=True)
    text = source.read_text()
    (folder / ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")


def run_ngspice(folder, name, deck, pdk_root, ngspice="ngspice"):
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    environment = dict(os.environ, PDK=PDK_NAME, PDK_ROOT=str(pdk_root))
    try:
        completed = subprocess.run([ngspice, "-b", deck_path.name], cwd=folder, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise CharacterizationError(f"cannot start {ngspice}: {error}") from None
    log_path.write_text(completed.stdout)
    if completed.returncode != 0:
        raise CharacterizationError(f"ngspice exited with {completed.returncode} on {deck_path} (log {log_path})")
    for line in completed.stdout.lower().splitlines():
        if any(pattern in line for pattern in FAILURE_PATTERNS):
            raise CharacterizationError(f"ngspice reported '{line.strip()}' on {deck_path} (log {log_path})")
    return completed.stdout


def parse_values(log, names, source):
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, flags=re.MULTILINE)
        if len(found) != 1:
            raise CharacterizationError(f"{source}: expected one line '{name} = number', found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise CharacterizationError(f"{source}: '{name} = {found[0]}' is not a number") from None
        if not np.isfinite(values[name]):
            raise CharacterizationError(f"{source}: {name} is not finite")
    return values


def read_sweep(path):
    try:
        table = read_wrdata(path, columns=2)
    except ValueError as error:
        raise CharacterizationError(str(error)) from None
    return table[:, 0], table[:, 1]


# one corner

def characterize(corner, build, pdk_root, ngspice="ngspice"):
    folder = Path(build) / "ispec" / corner.name
    prepare_run_folder(folder, pdk_root)
    ut = acm.thermal_voltage(corner.temperature_c)
    result = {
        "corner": corner.name,
        "mos_lib": corner.mos_lib,
        "vdd_v": corner.vdd,
        "temperature_c": corner.temperature_c,
        "thermal_voltage_v": ut,
        "run_folder": str(folder),
        "sweep": {"w_um": SWEEP_W_UM, "l_um": SWEEP_L_UM, "vds_v": SWEEP_VDS_V,
                  "vgs_start_v": SWEEP_START_V, "vgs_stop_v": corner.vdd, "vgs_step_v": SWEEP_STEP_V},
        "ispec_method": f"ACM gm/ID fitted from {WINDOW[0]:.2f} to {WINDOW[1]:.2f} of the measured plateau; "
                        "Ispec_sq is Ispec of the 10u/10u device per square; vt0 is VGS at IC = 3",
        "crossing_method": "a quarter of the current where a slope -1/2 line, lowered until it meets the "
                           "gm/ID curve, crosses the measured plateau",
        "sizing_uses": "fit",
    }

    # Ispec and n
    run_ngspice(folder, "sweep", sweep_deck(corner, pdk_root), pdk_root, ngspice)
    squares = SWEEP_W_UM / SWEEP_L_UM
    gate_source = {}
    for kind in ("nmos", "pmos"):
        voltage, current = read_sweep(folder / f"{kind}_sweep.txt")
        expected = round((corner.vdd - SWEEP_START_V) / SWEEP_STEP_V) + 1
        if voltage.size != expected or abs(voltage[-1] - corner.vdd) > SWEEP_STEP_V / 2:
            raise CharacterizationError(f"{kind} sweep holds {voltage.size} points up to {voltage[-1]:.4f} V, "
                                        f"not {expected} up to {corner.vdd} V")
        try:
            voltage, current = usable_range(voltage, current, corner.temperature_c)
            gmid = gm_over_id_from_sweep(voltage, current)
            fit = extract_ispec(current, gmid, corner.temperature_c)
            crossing = crossing_ispec(current, gmid, corner.temperature_c)
        except ValueError as error:
            raise CharacterizationError(f"{kind} sweep at {corner.name}: {error}") from None
        gate_source[kind] = gate_voltage_at(NOISE_CURRENT, voltage, current)
        result[kind] = {
            "ispec_a": fit["ispec"],
            "ispec_sq_a": fit["ispec"] / squares,
            "n": fit["n"],
            "n_peak": fit["n_peak"],
            "vt0_v": gate_voltage_at(3.0 * fit["ispec"], voltage, current),
            "fit_window_ic": fit["window_ic"],
            "fit_error": fit["fit_error"],
            "crossing": {
                "ispec_a": crossing["ispec"],
                "ispec_sq_a": crossing["ispec"] / squares,
                "n": crossing["n"],
                "touch_current_a": crossing["touch_current"],
                "touch_ic": crossing["touch_ic"],
                "touch_ic_fit": crossing["touch_current"] / fit["ispec"],
            },
            "crossing_minus_fit_pct": 100.0 * (crossing["ispec"] / fit["ispec"] - 1.0),
        }

    # gate current
    log = run_ngspice(folder, "gate", gate_deck(corner, pdk_root), pdk_root, ngspice)
    values = parse_values(log, ("gate_current", "drain_current", "source_voltage"), folder / "gate.log")
    result["gate_current"] = {
        "a_per_um": values["gate_current"] / GATE_W_UM,
        "a": values["gate_current"],
        "sign": "positive when current leaves the gate terminal into the external node",
        "device": f"sg13_lv_pmos w={GATE_W_UM:g}u l={GATE_L_UM:g}u",
        "gate_v": GATE_V,
        "drain_v": GATE_DRAIN_V,
        "source_v": values["source_voltage"],
        "drain_current_a": values["drain_current"],
    }

    # flicker noise
    result["noise"] = {
        "bias_current_a": NOISE_CURRENT,
        "frequency_hz": NOISE_FREQUENCY,
        "method": f"S(f) = K/f^a + W fitted from {NOISE_FIT_BAND[0]:g} Hz to {NOISE_FIT_BAND[1]:g} Hz; "
                  "flicker is K/f^a at 10 kHz",
    }
    area_root = np.sqrt(SWEEP_W_UM * SWEEP_L_UM)
    for kind in ("nmos", "pmos"):
        name = f"noise_{kind}"
        log = run_ngspice(folder, name, noise_deck(corner, pdk_root, kind, gate_source[kind]), pdk_root, ngspice)
        current = parse_values(log, ("drain_current",), folder / f"{name}.log")["drain_current"]
        if abs(current / NOISE_CURRENT - 1.0) > 0.05:
            raise CharacterizationError(f"{kind} noise bias is {current:.4g} A, not {NOISE_CURRENT:g} A")
        table = read_sweep(folder / f"{name}.txt")
        try:
            flicker, white, exponent = split_noise(*table)
        except ValueError as error:
            raise CharacterizationError(f"{kind} noise at {corner.name}: {error}") from None
        result["noise"][kind] = {
            "flicker_nv_um": flicker * 1e9 * area_root,
            "flicker_nv": flicker * 1e9,
            "white_nv": white * 1e9,
            "exponent": exponent,
            "vgs_v": gate_source[kind],
            "drain_current_a": current,
            "ic": current / result[kind]["ispec_a"],
        }
    return result


SIZING_CHOICE = (
    "Sizing uses the fit (ispec_sq_a). Its plateau and asymptote are those of the ACM curve that follows "
    "the simulated gm/ID within about 1 % over the IC range of the design, so they cross at exactly 4 Ispec. "
    "The crossing construction lowers its slope -1/2 line only until it touches the curve, where the ACM "
    "curve still lies well below its asymptote, so it reads Ispec low by the difference shown.")


def table(result):
    lines = [f"corner {result['corner']}  {result['vdd_v']:g} V  {result['temperature_c']:g} C",
             f"{'device':8} {'Ispec_sq nA':>12} {'n':>7} {'VT0 V':>7} {'flicker nV um/rtHz':>19} {'white nV/rtHz':>14}"]
    for kind in ("nmos", "pmos"):
        device = result[kind]
        noise = result["noise"][kind]
        lines.append(f"{kind:8} {device['ispec_sq_a'] * 1e9:12.2f} {device['n']:7.4f} {device['vt0_v']:7.3f} "
                     f"{noise['flicker_nv_um']:19.1f} {noise['white_nv']:14.2f}")
    gate = result["gate_current"]
    lines.append(f"gate current {gate['a_per_um'] * 1e12:.4f} pA/um ({gate['device']}, "
                 f"{gate['a'] * 1e12:.3f} pA, source at {gate['source_v']:.3f} V; {gate['sign']})")
    return "\n".join(lines)


def comparison(results):
    lines = ["Ispec per square of the 10u/10u sg13_lv devices, ACM fit against the crossing of the asymptotes",
             f"{'corner':6} {'device':6} {'fit nA':>8} {'n':>6} {'crossing nA':>12} {'n plateau':>10} "
             f"{'difference':>11} {'touch IC':>9}"]
    for result in results:
        for kind in ("nmos", "pmos"):
            device = result[kind]
            crossing = device["crossing"]
            lines.append(f"{result['corner']:6} {kind:6} {device['ispec_sq_a'] * 1e9:8.2f} {device['n']:6.3f} "
                         f"{crossing['ispec_sq_a'] * 1e9:12.2f} {crossing['n']:10.3f} "
                         f"{device['crossing_minus_fit_pct']:10.1f}% {crossing['touch_ic_fit']:9.0f}")
    lines.append("difference is crossing against fit; touch IC is where the line meets the curve, on the fit's Ispec")
    lines.append(SIZING_CHOICE)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telota.ispec", description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append", required=True,
                        help="a corner to characterise; give it more than once for several")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    parser.add_argument("--ngspice", default="ngspice")
    arguments = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("ispec: PDK_ROOT is not set")
    if shutil.which(arguments.ngspice) is None:
        sys.exit(f"ispec: {arguments.ngspice} not found")
    results = []
    for name in dict.fromkeys(arguments.corner):
        corner = CORNERS[name]
        try:
            result = characterize(corner, arguments.build, pdk_root, arguments.ngspice)
        except CharacterizationError as error:
            sys.exit(f"ispec: {error}")
        output = Path(arguments.build) / "ispec" / f"{corner.name}.json"
        output.write_text(json.dumps(result, indent=2) + "\n")
        print(table(result))
        print(f"written {output}")
        print()
        results.append(result)
    print(comparison(results))


if __name__ == "__main__":
    main()
