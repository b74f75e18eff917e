"""Model bench: the Verilog-A OTA fitted to telota_core and judged on its closed-loop bandwidth."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from telota import read_figures, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "telota_ota.osdi"
LOOP = ROOT / "cir" / "telota.spice"
CLOSED = ROOT / "benches" / "closed.sp"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

# fit ranges
FIT_LOW_HZ = 1.0
FIT_HIGH_HZ = 500e3
NOISE_LOW_HZ = 10.0
NOISE_HIGH_HZ = 20e3
CIN_AT_HZ = 100e3
REFERENCE_HZ = 1e3

PARAMETERS = ("adm", "fp1", "fp2", "fz", "cin", "ig", "vn_white", "f_corner", "vout_max", "vout_min", "idd")


class BenchError(Exception):
    pass


# fitting

def fit_two_pole(frequency, response, iterations=20):
    """DC gain, two real poles and a zero of H = A0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)).

    Solved by Sanathanan-Koerner iteration on relative error, with s scaled
    to the geometric middle of the data. A zero frequency comes back negative
    when the zero lies in the right half-plane.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise ValueError("frequency and response must be 1-D arrays of equal length")
    if frequency.size < 8:
        raise ValueError("too few points to fit two poles and a zero")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("response is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(response == 0):
        raise ValueError("response has a zero magnitude")

    scale = 2 * math.pi * math.sqrt(frequency[0] * frequency[-1])
    s = 2j * math.pi * frequency / scale
    weight = 1.0 / np.abs(response)
    for _ in range(iterations):
        # H (1 + a1 s + a2 s^2) = k + c1 s, linear in k, c1, a1, a2
        columns = np.column_stack([np.ones_like(s), s, -s * response, -s * s * response]) * weight[:, None]
        target = response * weight
        matrix = np.vstack([columns.real, columns.imag])
        solution, *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
        k, c1, a1, a2 = solution
        denominator = 1 + a1 * s + a2 * s * s
        if np.any(denominator == 0):
            raise ValueError("fit has a pole on the frequency axis")
        weight = 1.0 / np.abs(response * denominator)

    if k <= 0:
        raise ValueError("fitted DC gain is not positive (inverted response)")
    if a2 <= 0 or a1 <= 0 or a1 * a1 < 4 * a2:
        raise ValueError("fitted poles are not a pair of real left-half-plane poles")
    root = math.sqrt(a1 * a1 - 4 * a2)
    fast, slow = (a1 - root) / 2, (a1 + root) / 2
    zero = c1 / k
    return {
        "adm": float(k),
        "fp1": scale / (2 * math.pi * slow),
        "fp2": scale / (2 * math.pi * fast),
        "fz": scale / (2 * math.pi * zero) if zero != 0 else math.inf,
    }


def two_pole(frequency, adm, fp1, fp2, fz):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return adm * (1 + s / (2 * math.pi * fz)) / ((1 + s / (2 * math.pi * fp1)) * (1 + s / (2 * math.pi * fp2)))


def fit_noise(frequency, density):
    """White density (V/rtHz) and flicker corner (Hz) of S = w^2 (1 + fc / f), S in V^2/Hz.

    The least-squares error is taken relative to S, so every decade counts alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 3:
        raise ValueError("noise needs at least three points of frequency and density")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(frequency > 0)):
        raise ValueError("noise density must be finite and positive")
    columns = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(columns, np.ones_like(frequency), rcond=None)
    if white <= 0:
        raise ValueError("fitted white noise is not positive")
    return math.sqrt(white), max(flicker, 0.0) / white


def input_capacitance(frequency, current, voltage, at_hz):
    """Capacitance of an input pin from its AC current and voltage, interpolated in log f at at_hz."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(current, dtype=complex) / np.asarray(voltage, dtype=complex)
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise ValueError(f"{at_hz:g} Hz lies outside the input data")
    capacitance = admittance.imag / (2 * math.pi * frequency)
    return float(np.interp(math.log(at_hz), np.log(frequency), capacitance))


def upper_edge(frequency, response, reference_hz=REFERENCE_HZ):
    """Upper -3 dB frequency against the gain at reference_hz, at the last falling crossing.

    Gain and crossing are interpolated linearly in dB against log f.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 2:
        raise ValueError("frequency and response must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(response)) and np.all(response != 0)):
        raise ValueError("response is not finite or has a zero")
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise ValueError(f"{reference_hz:g} Hz lies outside the response")
    gain = 20 * np.log10(np.abs(response))
    logf = np.log10(frequency)
    level = float(np.interp(math.log10(reference_hz), logf, gain)) - 3.0
    above = gain > level
    falls = [i for i in range(len(gain) - 1) if above[i] and not above[i + 1] and frequency[i] >= reference_hz]
    if not falls:
        raise ValueError("the gain never falls 3 dB below its reference above the reference frequency")
    i = falls[-1]
    fraction = (gain[i] - level) / (gain[i] - gain[i + 1])
    return float(10 ** (logf[i] + fraction * (logf[i + 1] - logf[i])))


def bw_error_pct(model_hz, transistor_hz):
    if not (math.isfinite(model_hz) and math.isfinite(transistor_hz)) or model_hz <= 0 or transistor_hz <= 0:
        raise ValueError("bandwidths must be finite and positive")
    return 100.0 * abs(model_hz - transistor_hz) / transistor_hz


def output_swing(sweep):
    """Lowest highest and highest lowest output of a DC sweep (columns: step, op, step, on)."""
    sweep = np.asarray(sweep, dtype=float)
    if sweep.ndim != 2 or sweep.shape[1] != 4 or sweep.shape[0] < 3:
        raise ValueError("swing sweep needs rows of four columns")
    op, on = sweep[:, 1], sweep[:, 3]
    high = min(op.max(), on.max())
    low = max(op.min(), on.min())
    if not high > low:
        raise ValueError("output swing is empty")
    return float(high), float(low)


# logs

def figures(text):
    return read_figures(text)


def log_errors(text):
    """Lines of an ngspice log that void its result."""
    bad = []
    for line in text.splitlines():
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith("error") or "failed!" in lower or lower.startswith("fatal") or "aborted" in lower:
            bad.append(stripped)
        elif "timestep too small" in lower or "singular matrix" in lower:
            bad.append(stripped)
    return bad


def complex_columns(table, count):
    """Frequency and count complex vectors of a wrdata table (frequency, real, imaginary per vector)."""
    if table.shape[1] != 3 * count:
        raise ValueError(f"{table.shape[1]} columns where {3 * count} are expected")
    frequency = table[:, 0]
    for index in range(1, count):
        if not np.allclose(table[:, 3 * index], frequency):
            raise ValueError("vectors of one AC table disagree in frequency")
    return frequency, [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(count)]


# decks

def cells_without(netlist, cell):
    """The sign-off's cells with one subcircuit taken out."""
    pattern = re.compile(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*\n?")
    kept, count = pattern.subn("", netlist)
    if count != 1:
        raise BenchError(f"the netlist holds {count} definitions of {cell}, not one")
    return kept


def loop_cells():
    """telota_loop and telota from cir/telota.spice, without its includes of the leaf cells."""
    text = LOOP.read_text()
    if ".subckt telota_loop" not in text:
        raise BenchError(f"{LOOP} defines no telota_loop")
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def without_tail(text):
    """Deck text with the stage-1 tail's probes, prints and checks, and every other line on a
    net inside the core, taken out."""
    kept = []
    lines = iter(text.splitlines())
    for line in lines:
        words = line.split()
        if words[:1] == ["if"] and "tail_vds" in line:
            for inner in lines:
                if inner.strip() == "end":
                    break
            continue
        if "xdut.xcore.x" in line or line.lower().startswith("* stage-1 tail"):
            continue
        if words[:1] == ["print"]:
            line = " ".join(word for word in words if not word.startswith("tail_vds"))
            if line == "print":
                continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def closed_body(data_name, tail=True):
    """benches/closed.sp after its title and include, writing the closed-loop response to data_name.

    The model has no stage-1 tail and no nets inside it, so with tail false the deck and
    its held-settle includes lose the tail's checks and the nodesets of the core's inner
    nets, which the transistor run keeps."""
    lines = CLOSED.read_text().splitlines()[1:]
    body = []
    for line in lines:
        if line.lower().startswith(".include cir/telota.spice"):
            continue
        if line.lower().startswith(".include benches/"):
            path = ROOT / line.split(None, 1)[1]
            line = f".include {path}"
            if not tail:
                nested = [f".include {path.parent / inner.split(None, 1)[1]}" if inner.lower().startswith(".include")
                          else inner for inner in path.read_text().splitlines()]
                line = f"* {path.name}\n" + "\n".join(nested)
        body.append(line)
    text = "\n".join(body) + "\n"
    if not tail:
        text = without_tail(text)
    if text.count(".endc") != 1 or "hold_release" not in text or "meas ac f_high_hz" not in text:
        raise BenchError("benches/closed.sp no longer has one control section with the held operating point and f_high_hz")
    if not tail and ("xdut.xcore.x" in text or "tail_vds" in text):
        raise BenchError("benches/closed.sp: a probe of a net inside the core is left in the model's deck")
    return text.replace(".endc", f"wrdata {data_name} v(outp)-v(outn)\n.endc")


def model_card(parameters):
    values = " ".join(f"{name}={parameters[name]:.6g}" for name in PARAMETERS)
    return (".subckt telota_core ip in op on sp sn vcm vbp vrz rst vdd vss\n"
            "Nota ip in op on sp sn vcm vbp vrz rst vdd vss telota_ota_fit\n"
            ".ends telota_core\n"
            f".model telota_ota_fit telota_ota {values}\n")


CORE_DECK = """telota model fit: core and bias, ac and noise
.include {header}
.include {netlist}

* supplies and bias, the core's supply metered
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vcm vcm 0 {{vcm}}
Iref 0 iref {{iref}}
Vddc vdd vddc 0

Xbias iref vbp vrz vpr vsource vdd vss telota_bias
Xcore ip in op on op on vcm vbp vrz vss vddc vss telota_core

* loads of the closed loop: next stage, wire and Cf, whose far side is a virtual ground
XCLp op vss cap_cmim w=25.77u l=25.77u
XCLn on vss cap_cmim w=25.77u l=25.77u
XWop op vss cparasitic c=30f
XWon on vss cparasitic c=30f
XCfp op vss cap_cmim w=11.5u l=11.5u
XCfn on vss cap_cmim w=11.5u l=11.5u

* dc servo through large inductors, ac through large capacitors
* The ac input currents are read across 1 Ohm because zero-volt meters here stop the
* operating point from converging. The inductors carry the gate currents at dc.
Lsp on ip 1e9
Lsn op in 1e9
Cap ipm acp 1
Can inm acn 1
Rmp ipm ip 1
Rmn inm in 1
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac 0.5 180

* Newton from zero misses the servo's balance on some drawings of the core, and the
* transient op that ngspice falls back to leaves the inductors unsettled, so every
* node starts from the operating point of the same circuit with the inductors shorted.
{nodesets}
.options itl1=3000

.control
op
let vc = v(vcm)
if abs(v(op) - vc) > 0.03 or abs(v(on) - vc) > 0.03
  echo "Error: outputs not within 30 mV of vcm"
end
let ig_p = -i(lsp)
let ig_n = -i(lsn)
let idd_core = i(vddc)
print ig_p ig_n idd_core

ac dec 20 0.1 100meg
wrdata core_ac.dat v(op)-v(on) v(ip)-v(in) v(ipm)-v(ip) v(inm)-v(in) v(ip) v(in)

noise v(op,on) vacp dec 10 1 1meg
setplot noise1
wrdata core_noise.dat onoise_spectrum
.endc

.end
"""

SWING_DECK = """telota model fit: output swing of the core
.include {header}
.include {netlist}

Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vcm vcm 0 {{vcm}}
Iref 0 iref {{iref}}

Xbias iref vbp vrz vpr vsource vdd vss telota_bias
Xcore ip in op on op on vcm vbp vrz vss vdd vss telota_core
XCLp op vss cap_cmim w=25.77u l=25.77u
XCLn on vss cap_cmim w=25.77u l=25.77u

* differential input around vcm, open loop
Vdiff d 0 0
Bip ip 0 v = v(vcm) + v(d) / 2
Bin in 0 v = v(vcm) - v(d) / 2

* one half of the sweep, from the end at {end} V in to zero: the first point starts from
* its saturated outputs, and the sweep never crosses the high-gain region, past which
* Newton met a singular matrix at the DDA's resistor bars at ss and ff
.nodeset v(op)={op_start} v(on)={on_start}
.options itl1=3000

.control
dc vdiff {end} 0 {step}
wrdata {data} v(op) v(on)
.endc

.end
"""


def spiceinit(folder):
    if not SPICEINIT.is_file():
        raise BenchError(f"{SPICEINIT}: the kit's start-up file is missing")
    text = SPICEINIT.read_text() + f"\nset num_threads=1\nosdi '{OSDI}'\n"
    (folder / ".spiceinit").write_text(text)


def run_deck(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), HOME=str(folder))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = log_errors(log)
    if done.returncode != 0:
        bad.append(f"ngspice exited with {done.returncode}")
    if bad:
        raise BenchError(f"{name}: " + "; ".join(bad[:4]))
    return log


SERVO = ("Lsp on ip 1e9\nLsn op in 1e9", "Vsp on ip 0\nVsn op in 0")


def node_voltages(log):
    """Node voltages of an ngspice 'print all' after an op, branch currents left out."""
    found = re.findall(r"(?m)^(\S+) = (\S+)$", log)
    voltages = {name: float(value) for name, value in found if "#" not in name and not name.startswith("@")}
    if not voltages:
        raise BenchError("start: no node voltages in the log")
    return voltages


def servo_start(folder, header, netlist):
    """Nodesets of every node from the fit deck with its servo inductors shorted.

    Newton converges there directly, and at dc the inductors are the same shorts, so
    the fit deck's Newton starts at its own solution."""
    text = CORE_DECK.format(header=header, netlist=netlist, nodesets="")
    if SERVO[0] not in text:
        raise BenchError("the fit deck no longer has its servo inductors")
    text = text.replace(*SERVO)
    text = text[:text.index(".control")] + ".control\nop\nprint all\n.endc\n\n.end\n"
    log = run_deck(folder, "start", text)
    if "transient op" in log.lower():
        raise BenchError("start: the operating point came from a transient")
    return "\n".join(f".nodeset v({name})={value:.9g}" for name, value in node_voltages(log).items())


def fit_core(folder, header, netlist):
    nodesets = servo_start(folder, header, netlist)
    log = run_deck(folder, "core", CORE_DECK.format(header=header, netlist=netlist, nodesets=nodesets))
    if "transient op" in log.lower():
        raise BenchError("core: the operating point came from a transient, which leaves the servo unsettled")
    found = figures(log)
    missing = [name for name in ("ig_p", "ig_n", "idd_core") if name not in found]
    if missing:
        raise BenchError(f"core: no {', '.join(missing)} in the log")

    frequency, (vod, vid, current_p, current_n, vip, vin) = complex_columns(read_wrdata(folder / "core_ac.dat"), 6)
    band = (frequency >= FIT_LOW_HZ) & (frequency <= FIT_HIGH_HZ)
    fitted = fit_two_pole(frequency[band], vod[band] / vid[band])
    fitted["cin"] = (input_capacitance(frequency, current_p, vip, CIN_AT_HZ)
                     + input_capacitance(frequency, current_n, vin, CIN_AT_HZ)) / 2
    fitted["ig"] = (found["ig_p"] + found["ig_n"]) / 2
    fitted["idd"] = found["idd_core"]

    noise = read_wrdata(folder / "core_noise.dat", columns=2)
    gain = np.abs(np.interp(np.log(noise[:, 0]), np.log(frequency), np.abs(vod / vid)))
    inside = (noise[:, 0] >= NOISE_LOW_HZ) & (noise[:, 0] <= NOISE_HIGH_HZ)
    fitted["vn_white"], fitted["f_corner"] = fit_noise(noise[inside, 0], (noise[inside, 1] / gain[inside]) ** 2)

    halves = []
    for name, end, op_start, on_start in (("swing_low", -0.3, "0", "{vdd}"), ("swing_high", 0.3, "{vdd}", "0")):
        run_deck(folder, name, SWING_DECK.format(header=header, netlist=netlist, end=end, step=-end / 60,
                                                 op_start=op_start, on_start=on_start, data=f"{name}.dat"))
        halves.append(read_wrdata(folder / f"{name}.dat", columns=4))
    fitted["vout_max"], fitted["vout_min"] = output_swing(np.vstack(halves))
    return fitted


def closed_loop(folder, name, header, cells):
    data = f"{name}.dat"
    body = closed_body(data, tail=name == "transistors")
    text = f"telota model bench: closed loop, {name}\n.include {header}\n{cells}\n{loop_cells()}\n{body}"
    run_deck(folder, name, text)
    frequency, (response,) = complex_columns(read_wrdata(folder / data), 1)
    return upper_edge(frequency, response)


def environment_paths():
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist, OSDI):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        header, netlist, folder = environment_paths()
        fitted = fit_core(folder / "fit", header, netlist)
        for name in PARAMETERS:
            print(f"{name} = {fitted[name]:.6g}")

        cells = netlist.read_text()
        model_cells = cells_without(cells, "telota_core") + model_card(fitted)
        jobs = (("transistors", f".include {netlist}"), ("model", model_cells))
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(lambda job: closed_loop(folder / job[0], job[0], header, job[1]), jobs))
        transistor_hz, model_hz = results
        print(f"f_high_transistors_hz = {transistor_hz:.6g}")
        print(f"f_high_model_hz = {model_hz:.6g}")
        print(f"bw_err_pct = {bw_error_pct(model_hz, transistor_hz):.4g}")
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
