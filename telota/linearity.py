"""THD against output amplitude with the Verilog-A model at the three corners, into doc/linearity.md."""

import argparse
import subprocess
import sys
from pathlib import Path

from telota import amplifier, model, read_wrdata

CONFIG = "signoff/telota.toml"
CORNERS = ("tt", "ss", "ff")
AMPLITUDES_VPP = (0.2, 0.4, 0.6, 0.8, 1.0)
THD = model.ROOT / "benches" / "thd.sp"
GAIN = 10


def thd_body(amplitude_vpp):
    """benches/thd.sp after its title and include, driven for amplitude_vpp at the output."""
    text = "\n".join(THD.read_text().splitlines()[1:]) + "\n"
    lines = [line for line in text.splitlines() if not line.lower().startswith(".include cir/")]
    text = "\n".join(lines) + "\n"
    side = amplitude_vpp / (4 * GAIN)
    for old, new in (("sin({vcm} 20m 1k 50u)", f"sin({{vcm}} {side:.6g} 1k 50u)"),
                     ("sin({vcm} -20m 1k 50u)", f"sin({{vcm}} {-side:.6g} 1k 50u)")):
        if text.count(old) != 1:
            raise model.BenchError(f"benches/thd.sp no longer drives its input with {old}")
        text = text.replace(old, new)
    return text


def fitted(log):
    found = model.figures(log)
    missing = [name for name in model.PARAMETERS if name not in found]
    if missing:
        raise model.BenchError(f"the model bench printed no {', '.join(missing)}")
    return {name: found[name] for name in model.PARAMETERS}, found.get("bw_err_pct")


def corner_rows(corner, out, reuse):
    folder = out / corner
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(folder)]
    bench = folder / "spec" / "model" / corner
    if not (reuse and (bench / "command.log").is_file()):
        subprocess.run(command, capture_output=True, text=True)
    log = bench / "command.log"
    if not log.is_file():
        raise model.BenchError(f"{corner}: the model bench left no log")
    parameters, bw_err = fitted(log.read_text())
    header = (bench / "header.spice").resolve()
    cells = model.cells_without((bench / "cells.spice").read_text(), "telota_core") + model.model_card(parameters)

    rows = []
    for amplitude in AMPLITUDES_VPP:
        name = f"thd_{amplitude:g}"
        text = (f"telota linearity with the model, {amplitude:g} Vpp\n.include {header}\n{cells}\n"
                f"{model.loop_cells()}\n{thd_body(amplitude)}")
        try:
            model.run_deck(folder / "linearity", name, text)
            result = amplifier.figures(read_wrdata(folder / "linearity" / "thd.dat"), 1000, 4)
            rows.append((amplitude, result, None))
        except (model.BenchError, ValueError) as error:
            rows.append((amplitude, None, str(error)))
    return " ".join(command), parameters, bw_err, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/linearity")
    parser.add_argument("--doc", default="doc/linearity.md")
    parser.add_argument("--reuse", action="store_true", help="take the fits from model bench runs already in --out")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    invocation = " ".join(["python3 -m telota.linearity"] + list(sys.argv[1:] if argv is None else argv))
    reused = " A model bench run already in the folder was taken as it stood." if arguments.reuse else ""
    lines = ["# Linearity of the model", "",
             f"Written by `{invocation}` (telota/linearity.py, which `make linearity` runs). At each corner the "
             f"model bench is run by the command given.{reused} The thd deck then runs with the fitted Verilog-A "
             "model in place of telota_core. "
             "The differential input is scaled for each output amplitude, and THD is taken over the last four "
             "periods of 1 kHz as in the thd bench. The pseudo-resistors, Cin, Cf and the bias stay on "
             "transistors.", ""]
    failed = False
    for corner in CORNERS:
        lines += [f"## {corner}", ""]
        try:
            command, parameters, bw_err, rows = corner_rows(corner, out, arguments.reuse)
        except (model.BenchError, ValueError, OSError) as error:
            lines += [f"Failed: {error}", ""]
            failed = True
            continue
        lines += [f"Command: `{command}`", "",
                  "Fitted parameters: " + ", ".join(f"{name} = {parameters[name]:.4g}" for name in model.PARAMETERS)
                  + (f". The bench gave bw_err_pct = {bw_err:.3g}." if bw_err is not None else "."), "",
                  "| Output (Vpp) | THD (dB) | Gain (dB) | vout_pp (V) | outp min (V) | outp max (V) |",
                  "|---|---|---|---|---|---|"]
        for amplitude, result, error in rows:
            if result is None:
                lines.append(f"| {amplitude:g} | failed: {error} | | | | |")
                failed = True
            else:
                lines.append(f"| {amplitude:g} | {result['thd_db']:.1f} | {result['gain_db']:.2f} | "
                             f"{result['vout_pp']:.3f} | {result['outp_min']:.3f} | {result['outp_max']:.3f} |")
        lines.append("")
    Path(arguments.doc).write_text("\n".join(lines))
    print(f"see {arguments.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
