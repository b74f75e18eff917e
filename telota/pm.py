"""Unity-gain frequency, phase margin and gain margin from loop-gain data.

The loop gain T follows Middlebrook's and Tian's sign: for a negative-feedback
loop it is large, positive and real at low frequency, and the closed loop is
singular where 1 + T = 0. A loop that is negative and real at low frequency
feeds back positively. Its phase is counted from -180 deg, so its margin is
minus the lag at the crossing, and its gain margin at DC is -20 log |T(0)|.

The sign is judged from the phase at the lowest frequency, which may already
lag. A negative-feedback loop lies between 90 deg of lead and 180 deg of lag
there (two poles below the data take it past -90 deg), and a positive-feedback
loop within 90 deg of lag of -180 deg, so a phase between 90 and 180 deg means
positive feedback. Exactly 90 deg has no sign.

Tian's probe is a zero-volt source in series with the loop and a zero-amp
source into the node at its positive terminal:

    Vprobe a b dc 0 ac {vinj}
    Iprobe 0 a dc 0 ac {iinj}

Two AC runs are made, one with vinj = 1 and iinj = 0, one with vinj = 0 and
iinj = 1. With A = v(a) and B = i(Vprobe) from the first run and C = v(a) and
D = i(Vprobe) from the second, the loop gain is T = Q / (1 - Q) with
Q = 2 (B C - A D) + A + D (M. Tian et al., Striving for small-signal
stability, IEEE Circuits and Devices Magazine, 2001). The probe may face
either way round the loop. For the differential loop, place a probe on each
side with injections in anti-phase and pass half the side-to-side difference
of each quantity.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field

import numpy as np

from telota import read_wrdata


@dataclass
class Margins:
    pm_deg: float
    fc_hz: float
    gm_db: float
    crossings: list = field(default_factory=list)
    phase_crossings: list = field(default_factory=list)


def tian_loop_gain(a, b, c, d):
    a, b, c, d = (np.asarray(x, dtype=complex) for x in (a, b, c, d))
    if not (a.shape == b.shape == c.shape == d.shape):
        raise ValueError("Tian probe quantities must have equal shapes")
    if a.size == 0:
        raise ValueError("Tian probe quantities are empty")
    if not all(np.all(np.isfinite(x)) for x in (a, b, c, d)):
        raise ValueError("Tian probe quantity is not finite")
    q = 2.0 * (b * c - a * d) + a + d
    if np.any(q == 1.0):
        raise ValueError("Tian combination is singular (Q = 1)")
    return q / (1.0 - q)


def _zero_crossings(values):
    """Index and linear fraction of every sign change of values between neighbouring points."""
    found = []
    for i in range(len(values) - 1):
        low, high = values[i], values[i + 1]
        if low == 0.0 and i > 0:
            continue
        if low * high > 0 or low == high:
            continue
        found.append((i, low / (low - high)))
    return found


def margins(frequency, loop_gain):
    """Phase margin and crossover at every crossing of |T| = 1, the worst reported.

    The unity crossing is interpolated linearly in log |T| against log f, and
    the phase there linearly in log f. The gain margin is taken where the
    unwrapped phase crosses -180 deg (the smallest if several, inf if none).
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape:
        raise ValueError("frequency and loop gain must be 1-D arrays of equal length")
    if frequency.size < 2:
        raise ValueError(f"{frequency.size} points are too few")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise ValueError("loop gain data hold a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rise strictly")
    if np.any(loop_gain == 0):
        raise ValueError("loop gain is zero at some frequency")
    first = loop_gain[0]
    if first.real == 0 and first.imag > 0:
        raise ValueError(f"loop gain at {frequency[0]:g} Hz is {first:.4g}, with no sign to judge the feedback by")
    positive_feedback = first.real < 0 and first.imag >= 0

    log_f = np.log(frequency)
    log_magnitude = np.log(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    # a loop that is positive at DC starts at -180 deg, so its margin is minus the lag at the crossing
    if positive_feedback and phase[0] > 0:
        phase -= 360.0

    crossings = []
    for i, fraction in _zero_crossings(log_magnitude):
        f = math.exp(log_f[i] + fraction * (log_f[i + 1] - log_f[i]))
        crossings.append((f, 180.0 + phase[i] + fraction * (phase[i + 1] - phase[i])))
    if not crossings:
        raise ValueError(f"|T| never crosses 1 (from {abs(loop_gain[0]):.4g} to {abs(loop_gain[-1]):.4g})")
    fc, pm = min(crossings, key=lambda crossing: crossing[1])

    phase_crossings = []
    for i, fraction in _zero_crossings(phase + 180.0):
        f = math.exp(log_f[i] + fraction * (log_f[i + 1] - log_f[i]))
        magnitude = log_magnitude[i] + fraction * (log_magnitude[i + 1] - log_magnitude[i])
        phase_crossings.append((f, -20.0 * magnitude / math.log(10.0)))
    if positive_feedback:
        phase_crossings.insert(0, (frequency[0], -20.0 * log_magnitude[0] / math.log(10.0)))
    gm = min((crossing[1] for crossing in phase_crossings), default=math.inf)

    return Margins(pm, fc, gm, crossings, phase_crossings)


def read_complex(path, vectors):
    """Frequency and complex vectors from a wrdata file (frequency, real, imaginary per vector)."""
    table = read_wrdata(path, columns=3 * vectors)
    frequency = table[:, 0]
    for k in range(1, vectors):
        if not np.allclose(table[:, 3 * k], frequency, rtol=1e-9, atol=0):
            raise ValueError(f"{path}: vector {k + 1} is on a different frequency scale")
    return frequency, [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(vectors)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telota.pm", description=__doc__.splitlines()[0])
    parser.add_argument("files", nargs="+",
                        help="one wrdata file of T (frequency, real, imaginary), or with --tian the voltage-run "
                             "and current-run files of v(a) and i(Vprobe)")
    parser.add_argument("--tian", action="store_true", help="combine the two runs of a Tian probe")
    parser.add_argument("--tag", help="name tag, e.g. reset gives pm_reset_deg")
    arguments = parser.parse_args(argv)

    try:
        if arguments.tian:
            if len(arguments.files) != 2:
                raise ValueError("--tian takes two files, the voltage run then the current run")
            frequency, (a, b) = read_complex(arguments.files[0], 2)
            other, (c, d) = read_complex(arguments.files[1], 2)
            if frequency.shape != other.shape or not np.allclose(frequency, other, rtol=1e-9, atol=0):
                raise ValueError("the two runs are on different frequency scales")
            loop_gain = tian_loop_gain(a, b, c, d)
        else:
            if len(arguments.files) != 1:
                raise ValueError("give one file, or two with --tian")
            frequency, (loop_gain,) = read_complex(arguments.files[0], 1)
        result = margins(frequency, loop_gain)
    except ValueError as error:
        sys.exit(f"pm: {error}")

    tag = f"_{arguments.tag}" if arguments.tag else ""
    print(f"pm{tag}_deg = {result.pm_deg:.4f}")
    print(f"fc{tag}_hz = {result.fc_hz:.6g}")
    print(f"gm{tag}_db = {result.gm_db:.4f}")


if __name__ == "__main__":
    main()
