"""The datasheet's plots, drawn from the data that the benches write in sign-off run folders."""

import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from telota import read_wrdata
from telota.pm import read_complex, tian_loop_gain
from telota.thd import POINTS_PER_PERIOD, _cubic

CORNERS = ("tt", "ss", "ff")
DPI = 80
SIZE = (6.4, 3.6)


def find(runs, bench, corner, name):
    """The first run folder that holds a bench's file at a corner, and the file."""
    for run in runs:
        path = Path(run) / "spec" / bench / corner / name
        if path.is_file():
            return run, path
    raise ValueError(f"no run folder holds {bench}/{corner}/{name}")


def label(folders):
    names = []
    for folder in dict.fromkeys(folders):
        result = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True)
        commit = result.stdout.strip() if result.returncode == 0 else "no commit"
        names.append(f"{Path(folder).resolve()} ({commit})")
    return "run: " + "; ".join(names)


def finish(figure, axes, folders, path):
    axes.grid(True, which="both", linewidth=0.3)
    figure.text(0.01, 0.01, label(folders), fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def real_columns(path, vectors):
    """Scale and real vectors of a wrdata file, whatever the number of columns per vector."""
    table = read_wrdata(path)
    width = table.shape[1] // vectors
    if width * vectors != table.shape[1] or width not in (2, 3):
        raise ValueError(f"{path}: {table.shape[1]} columns for {vectors} vectors")
    return table[:, 0], [table[:, width * k + 1] for k in range(vectors)]


def closed_gain(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    folders = []
    for corner in CORNERS:
        folder, path = find(runs, "closed", corner, "closed_gain.dat")
        folders.append(folder)
        frequency, (gain,) = real_columns(path, 1)
        axes.semilogx(frequency, gain, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("(outp - outn) / (inp - inn) (dB)")
    axes.set_ylim(-20, 30)
    axes.legend()
    finish(figure, axes, folders, out / "closed_gain.png")


def noise_density(runs, out):
    folder, path = find(runs, "noise", "tt", "noise_density.dat")
    frequency, (density, _) = real_columns(path, 2)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, density * 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    finish(figure, axes, [folder], out / "noise_density.png")


def loop_gain(runs, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    folders = []
    for bench, name in (("loop_dm", "differential"), ("loop_cm", "common mode")):
        folder, voltage_run = find(runs, bench, "tt", f"{bench}_vrun.dat")
        _, current_run = find([folder], bench, "tt", f"{bench}_irun.dat")
        folders.append(folder)
        frequency, (a, b) = read_complex(voltage_run, 2)
        _, (c, d) = read_complex(current_run, 2)
        gain = tian_loop_gain(a, b, c, d)
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=name)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=name)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend()
    magnitude.grid(True, which="both", linewidth=0.3)
    finish(figure, phase, folders, out / "loop_gain.png")


def thd_spectrum(runs, out, f0=1000.0, periods=4):
    folder, path = find(runs, "thd", "tt", "thd.dat")
    table = read_wrdata(path)
    time, value = table[:, 0], table[:, 1]
    keep = np.append(np.diff(time) > 0, True)
    time, value = time[keep], value[keep]
    count = periods * POINTS_PER_PERIOD
    start = time[-1] - periods / f0
    if start < time[0]:
        raise ValueError(f"{path}: fewer than {periods} periods")
    uniform = start + np.arange(count) * (periods / f0 / count)
    spectrum = 2 * np.abs(np.fft.rfft(_cubic(time, value, uniform))) / count
    frequency = np.arange(spectrum.size) * f0 / periods
    fundamental = spectrum[periods]
    shown = (frequency > 0) & (frequency <= 20 * f0)
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(spectrum[shown] / fundamental)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[shown] / 1e3, level, marker=".", linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level against the fundamental (dBc)")
    axes.set_ylim(-140, 5)
    finish(figure, axes, [folder], out / "thd_spectrum.png")


def startup(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    folders = []
    for name, title in (("startup_ramp.dat", "supply ramp"), ("startup_held.dat", "outputs released from vdd")):
        folder, path = find(runs, "startup", "tt", name)
        folders.append(folder)
        time, (outp, outn, _) = real_columns(path, 3)
        line, = axes.plot(time * 1e6, outp, label=f"{title}, outp")
        axes.plot(time * 1e6, outn, linestyle="--", color=line.get_color(), label=f"{title}, outn")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("output (V)")
    axes.set_xlim(0, 60)
    axes.legend(fontsize=7)
    finish(figure, axes, folders, out / "startup.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telota.plots", description=__doc__)
    parser.add_argument("--run", action="append", required=True,
                        help="a run folder (build/signoff/telota or a signoff sim --out), searched in order")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        for draw in (closed_gain, noise_density, loop_gain, thd_spectrum, startup):
            draw(arguments.run, out)
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
