import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from telota import pm

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# T = A0 / ((1 + s/p1)(1 + s/p2)), A0 = 1000, 100 Hz and 300 kHz: |T| = 1 solves a quadratic in f^2,
# fc = 95306.1 Hz and PM = 180 - atan(fc/100) - atan(fc/300e3) = 72.436 deg
TWO_POLE_FC = 95306.14
TWO_POLE_PM = 72.4357


def two_pole(frequency, a0=1000.0, f1=100.0, f2=300e3):
    s = 2j * np.pi * frequency
    return a0 / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def test_two_pole_margin():
    frequency = np.logspace(0, 8, 401)
    result = pm.margins(frequency, two_pole(frequency))
    assert result.pm_deg == pytest.approx(TWO_POLE_PM, abs=0.5)
    assert result.fc_hz == pytest.approx(TWO_POLE_FC, rel=0.01)
    assert result.gm_db == math.inf
    assert len(result.crossings) == 1


def test_negated_loop_has_negative_margin():
    # positive feedback: the phase starts at -180 deg, so PM = 72.436 - 180 and GM = -60 dB at DC
    frequency = np.logspace(0, 8, 401)
    result = pm.margins(frequency, -two_pole(frequency))
    assert result.pm_deg == pytest.approx(TWO_POLE_PM - 180.0, abs=0.5)
    assert result.fc_hz == pytest.approx(TWO_POLE_FC, rel=0.01)
    assert result.gm_db == pytest.approx(-60.0, abs=0.01)


# T = A0 (1 + s/z) / (1 + s/p)^2, A0 = 1e6, p at 0.1 Hz, z at 100 Hz: negative feedback that lags 168 deg
# at 1 Hz; |T| = 1 solves u^2/p^4 + (2/p^2 - A0^2/z^2) u + 1 - A0^2 = 0 in u = f^2, fc = 127.202 Hz, and
# PM = 180 - 2 atan(fc/p) + atan(fc/z) = 51.917 deg; the phase never reaches -180 deg
LOW_POLES_FC = 127.2019
LOW_POLES_PM = 51.9174


def low_poles(frequency):
    s = 2j * np.pi * frequency
    return 1e6 * (1 + s / (2 * np.pi * 100)) / (1 + s / (2 * np.pi * 0.1)) ** 2


def test_loop_lagging_past_90_deg_at_first_point():
    frequency = np.logspace(0, 8, 401)
    result = pm.margins(frequency, low_poles(frequency))
    assert result.pm_deg == pytest.approx(LOW_POLES_PM, abs=0.5)
    assert result.fc_hz == pytest.approx(LOW_POLES_FC, rel=0.01)
    assert result.gm_db == math.inf
    assert result.phase_crossings == []


# first phase 100 deg: positive feedback counted from -180 deg, so the crossing at 10^1.5 Hz sits at
# -280 deg and GM = -40 dB at DC; first phase -100 deg: negative feedback, PM = 60 deg and no GM
@pytest.mark.parametrize("phase, worst_pm, worst_gm", [
    ([100, 90, 70, 50, 30], -100.0, -40.0),
    ([-100, -110, -130, -150, -170], 60.0, math.inf),
])
def test_sign_from_first_phase(phase, worst_pm, worst_gm):
    frequency, loop = from_points([40, 20, -20, -30, -40], phase)
    result = pm.margins(frequency, loop)
    assert result.pm_deg == pytest.approx(worst_pm, abs=1e-6)
    assert result.fc_hz == pytest.approx(10 ** 1.5, rel=1e-9)
    assert result.gm_db == pytest.approx(worst_gm, abs=1e-6)


def test_negated_loop_below_unity_raises():
    frequency = np.logspace(0, 8, 401)
    with pytest.raises(ValueError, match="never crosses"):
        pm.margins(frequency, -two_pole(frequency, a0=0.5))


def test_loop_without_sign_raises():
    frequency = np.logspace(0, 8, 401)
    loop = two_pole(frequency)
    loop[0] = 1j * abs(loop[0])
    with pytest.raises(ValueError, match="no sign"):
        pm.margins(frequency, loop)


def test_negative_real_first_point_is_positive_feedback():
    frequency = np.logspace(0, 8, 401)
    loop = -two_pole(frequency)
    loop[0] = -abs(loop[0])
    result = pm.margins(frequency, loop)
    assert result.gm_db == pytest.approx(-60.0, abs=0.01)
    assert result.pm_deg == pytest.approx(TWO_POLE_PM - 180.0, abs=0.5)


def test_three_pole_gain_margin():
    # T = 4 / (1 + s/p)^3: -180 deg at f = p tan(60 deg), where |T| = 4/8, so GM = 6.02 dB;
    # |T| = 1 at f = p sqrt(4^(2/3) - 1), PM = 180 - 3 atan(sqrt(4^(2/3) - 1)) = 27.14 deg
    frequency = np.logspace(0, 6, 601)
    loop = 4.0 / (1 + 1j * frequency / 1e3) ** 3
    result = pm.margins(frequency, loop)
    assert result.gm_db == pytest.approx(20 * math.log10(2), abs=0.05)
    assert result.pm_deg == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(4 ** (2 / 3) - 1))), abs=0.5)
    assert result.fc_hz == pytest.approx(1e3 * math.sqrt(4 ** (2 / 3) - 1), rel=0.01)


def from_points(magnitude_db, phase_deg):
    frequency = np.array([1.0, 10.0, 100.0, 1e3, 1e4])
    magnitude = 10 ** (np.asarray(magnitude_db) / 20)
    return frequency, magnitude * np.exp(1j * np.radians(phase_deg))


# three unity crossings at 10^(2/3), 10^1.5 and 10^2.5 Hz, the margins found by hand
@pytest.mark.parametrize("phase, worst_pm, worst_fc", [
    ([-80, -100, -150, -120, -170], 45.0, 10 ** 2.5),
    ([-80, -170, -60, -90, -170], 40.0, 10 ** (2 / 3)),
])
def test_worst_of_several_crossings(phase, worst_pm, worst_fc):
    frequency, loop = from_points([40, -20, 20, -20, -40], phase)
    result = pm.margins(frequency, loop)
    assert len(result.crossings) == 3
    assert result.pm_deg == pytest.approx(worst_pm, abs=1e-6)
    assert result.fc_hz == pytest.approx(worst_fc, rel=1e-9)


# phase [-80, -200, -160, -220, -230] crosses -180 deg at fractions 5/6, 1/2 and 1/3 of its decades
@pytest.mark.parametrize("magnitude, worst_gm", [
    ([20, 10, -10, -30, -40], -(20 - 10 * 5 / 6)),
    ([20, -5, -10, 30, -40], -(-10 + 40 / 3)),
])
def test_worst_of_several_phase_crossings(magnitude, worst_gm):
    frequency, loop = from_points(magnitude, [-80, -200, -160, -220, -230])
    result = pm.margins(frequency, loop)
    assert len(result.phase_crossings) == 3
    assert result.gm_db == pytest.approx(worst_gm, abs=1e-6)


def test_never_crossing_raises():
    frequency = np.logspace(0, 2, 21)
    with pytest.raises(ValueError, match="never crosses"):
        pm.margins(frequency, 1000 / (1 + 1j * frequency))


@pytest.mark.parametrize("frequency, loop", [
    (np.array([]), np.array([])),
    (np.array([1.0, 10.0, 100.0]), np.array([10.0, np.nan, 0.1])),
    (np.array([1.0, 100.0, 10.0]), np.array([10.0, 1.0, 0.1])),
    (np.array([1.0, 10.0]), np.array([10.0, 0.1, 0.01])),
])
def test_garbled_input_raises(frequency, loop):
    with pytest.raises(ValueError):
        pm.margins(frequency, loop)


# Tian probe: Vprobe a b ac vinj, Iprobe 0 a ac iinj; the circuit outside the probe is a two-port
# with admittances y11 (at a), y12, y21, y22 (at b)

def probe_runs(y11, y12, y21, y22):
    total = y11 + y12 + y21 + y22
    v_b = -(y11 + y21) / total
    v_a = 1 + v_b
    voltage_run = (v_a, y21 * v_a + y22 * v_b)
    current_run = (1 / total, (y21 + y22) / total)
    return voltage_run + current_run


def test_tian_recovers_unilateral_loop():
    frequency = np.logspace(0, 8, 161)
    s = 2j * np.pi * frequency
    known = two_pole(frequency)
    y_return, y_forward = 1e-5 * (1 + s / 2e7), 2e-6 + s * 1e-13
    loop = pm.tian_loop_gain(*probe_runs(y_return, known * (y_return + y_forward), 0 * s, y_forward))
    assert np.max(np.abs(loop / known - 1)) < 1e-9


def test_tian_bilateral_and_either_orientation():
    rng = np.random.default_rng(5)
    y11, y12, y21, y22 = rng.normal(size=(4, 20)) + 1j * rng.normal(size=(4, 20))
    known = (y12 + y21) / (y11 + y22)
    forward = pm.tian_loop_gain(*probe_runs(y11, y12, y21, y22))
    reversed_probe = pm.tian_loop_gain(*probe_runs(y22, y21, y12, y11))
    assert np.max(np.abs(forward / known - 1)) < 1e-9
    assert np.max(np.abs(reversed_probe / known - 1)) < 1e-9


def test_tian_current_sign_matters():
    frequency = np.logspace(0, 8, 161)
    s = 2j * np.pi * frequency
    known = two_pole(frequency)
    a, b, c, d = probe_runs(1e-5 + 0 * s, known * 1.2e-5, 0 * s, 2e-6 + 0 * s)
    flipped = pm.tian_loop_gain(a, -b, c, -d)
    assert np.max(np.abs(flipped / known - 1)) > 0.1


def test_tian_garbled_raises():
    with pytest.raises(ValueError):
        pm.tian_loop_gain([], [], [], [])
    with pytest.raises(ValueError):
        pm.tian_loop_gain([1.0, 2.0], [1.0], [1.0, 2.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        pm.tian_loop_gain([np.nan], [1.0], [1.0], [1.0])


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "telota.pm", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def parse(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_cli_two_pole():
    completed = run_cli(CASES / "loop_two_pole.txt")
    assert completed.returncode == 0, completed.stderr
    values = parse(completed.stdout)
    assert set(values) == {"pm_deg", "fc_hz", "gm_db"}
    assert values["pm_deg"] == pytest.approx(TWO_POLE_PM, abs=0.5)
    assert values["fc_hz"] == pytest.approx(TWO_POLE_FC, rel=0.01)
    assert values["gm_db"] == math.inf


def test_cli_tian_with_tag():
    completed = run_cli("--tian", CASES / "loop_tian_vrun.txt", CASES / "loop_tian_irun.txt", "--tag", "reset")
    assert completed.returncode == 0, completed.stderr
    values = parse(completed.stdout)
    assert set(values) == {"pm_reset_deg", "fc_reset_hz", "gm_reset_db"}
    assert values["pm_reset_deg"] == pytest.approx(TWO_POLE_PM, abs=0.5)
    assert values["fc_reset_hz"] == pytest.approx(TWO_POLE_FC, rel=0.01)


def test_cli_loop_lagging_at_first_point():
    completed = run_cli(CASES / "loop_low_poles.txt")
    assert completed.returncode == 0, completed.stderr
    values = parse(completed.stdout)
    assert values["pm_deg"] == pytest.approx(LOW_POLES_PM, abs=0.5)
    assert values["fc_hz"] == pytest.approx(LOW_POLES_FC, rel=0.01)
    assert values["gm_db"] == math.inf


@pytest.mark.parametrize("arguments", [
    ["loop_garbled.txt"],
    ["loop_no_crossing.txt"],
    ["thd_empty.txt"],
    ["missing.txt"],
    ["loop_two_pole.txt", "loop_two_pole.txt"],
    ["--tian", "loop_two_pole.txt", "loop_tian_irun.txt"],
    ["--tian", "loop_tian_vrun.txt", "loop_no_crossing.txt"],
])
def test_cli_fails_on_bad_input(arguments):
    completed = run_cli(*[item if item.startswith("--") else CASES / item for item in arguments])
    assert completed.returncode != 0
    assert "pm" in completed.stderr
    assert completed.stdout == ""
