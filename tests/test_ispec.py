import json
import os
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from telota import ispec

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def thermal_voltage(celsius):
    return 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19


def acm_curve(ispec_a, n, celsius, ic_low=1e-4, ic_high=300.0, points=700):
    ic = np.logspace(np.log10(ic_low), np.log10(ic_high), points)
    ut = thermal_voltage(celsius)
    return ispec_a * ic, 2 / (n * ut * (np.sqrt(1 + ic) + 1))


def acm_sweep(ispec_a, n, celsius, vt0=0.3):
    ic = np.logspace(-4, np.log10(300.0), 2000)
    root = np.sqrt(1 + ic)
    gate = vt0 + n * thermal_voltage(celsius) * (root - 2 + np.log(root - 1))
    return gate, ispec_a * ic


@pytest.mark.parametrize("ispec_a, n, celsius", [(220e-9, 1.25, 27.0), (60e-9, 1.40, 70.0)])
def test_recovers_ispec_and_n(ispec_a, n, celsius):
    current, gmid = acm_curve(ispec_a, n, celsius)
    fit = ispec.extract_ispec(current, gmid, celsius)
    assert fit["ispec"] == pytest.approx(ispec_a, rel=0.02)
    assert fit["n"] == pytest.approx(n, rel=0.02)


@pytest.mark.parametrize("ispec_a, n, celsius", [(220e-9, 1.25, 27.0), (60e-9, 1.40, 0.0)])
def test_recovers_from_gate_sweep(ispec_a, n, celsius):
    gate, current = acm_sweep(ispec_a, n, celsius)
    gmid = ispec.gm_over_id_from_sweep(gate, current)
    fit = ispec.extract_ispec(current, gmid, celsius)
    assert fit["ispec"] == pytest.approx(ispec_a, rel=0.02)
    assert fit["n"] == pytest.approx(n, rel=0.02)


@pytest.mark.parametrize("ispec_a, n, celsius", [(220e-9, 1.25, 27.0), (60e-9, 1.40, 70.0)])
def test_both_constructions_recover_ispec_and_n(ispec_a, n, celsius):
    # an ACM curve meets its strong-inversion asymptote only at infinite IC, hence IC up to 1e5
    current, gmid = acm_curve(ispec_a, n, celsius, ic_high=1e5, points=1500)
    fit = ispec.extract_ispec(current, gmid, celsius)
    crossing = ispec.crossing_ispec(current, gmid, celsius)
    for found in (fit, crossing):
        assert found["ispec"] == pytest.approx(ispec_a, rel=0.02)
        assert found["n"] == pytest.approx(n, rel=0.02)


def test_crossing_of_a_curve_that_stops_at_ic_300():
    current, gmid = acm_curve(100e-9, 1.3, 27.0, ic_high=300.0)
    crossing = ispec.crossing_ispec(current, gmid, 27.0)
    assert crossing["ispec"] == pytest.approx(100e-9 * 300 / (np.sqrt(301) + 1) ** 2, rel=1e-3)
    assert crossing["touch_current"] == pytest.approx(300 * 100e-9, rel=1e-6)


def test_crossing_is_a_quarter_of_the_asymptotes_crossing():
    # a line plateau * sqrt(4 Ispec / ID) through a point of a pure square-law tail
    ut = thermal_voltage(27.0)
    current = np.logspace(-12, -4, 400)
    plateau = 1 / (1.3 * ut)
    gmid = np.minimum(plateau * 0.999, plateau * np.sqrt(4 * 50e-9 / current))
    crossing = ispec.crossing_ispec(current, gmid, 27.0)
    assert crossing["ispec"] == pytest.approx(50e-9 / 0.999 ** 2, rel=1e-6)


def test_crossing_scales_with_current_in_either_order():
    current, gmid = acm_curve(100e-9, 1.3, 27.0)
    single = ispec.crossing_ispec(current, gmid, 27.0)["ispec"]
    double = ispec.crossing_ispec(2 * current, gmid, 27.0)["ispec"]
    reverse = ispec.crossing_ispec(current[::-1], gmid[::-1], 27.0)["ispec"]
    assert double / single == pytest.approx(2.0, rel=1e-9)
    assert reverse == pytest.approx(single, rel=1e-12)


@pytest.mark.parametrize("ic_low, ic_high, message", [(0.3, 1e5, "weak inversion"), (1e-4, 5.0, "strong inversion")])
def test_crossing_needs_both_ends(ic_low, ic_high, message):
    current, gmid = acm_curve(100e-9, 1.3, 27.0, ic_low=ic_low, ic_high=ic_high)
    with pytest.raises(ValueError, match=message):
        ispec.crossing_ispec(current, gmid, 27.0)


@pytest.mark.parametrize("spoil", ["empty", "nan", "negative", "thermal", "unequal"])
def test_crossing_refuses_a_garbled_curve(spoil):
    current, gmid = acm_curve(100e-9, 1.3, 27.0)
    if spoil == "empty":
        current, gmid = current[:0], gmid[:0]
    elif spoil == "nan":
        gmid[200] = np.nan
    elif spoil == "negative":
        current[5] = -1e-12
    elif spoil == "thermal":
        gmid = gmid * 1.3 / 0.9
    else:
        gmid = gmid[:-1]
    with pytest.raises(ValueError):
        ispec.crossing_ispec(current, gmid, 27.0)


def test_comparison_names_both_and_the_choice():
    result = {"corner": "tt"}
    for kind, fit, crossing in (("nmos", 200e-9, 166e-9), ("pmos", 46e-9, 36e-9)):
        result[kind] = {"ispec_sq_a": fit, "n": 1.2, "crossing_minus_fit_pct": 100 * (crossing / fit - 1),
                        "crossing": {"ispec_sq_a": crossing, "n": 1.19, "touch_ic_fit": 150.0}}
    text = ispec.comparison([result])
    assert "200.00" in text and "166.00" in text and "-17.0%" in text and "-21.7%" in text
    assert "Sizing uses the fit" in text


def test_ispec_scales_with_current():
    current, gmid = acm_curve(100e-9, 1.3, 27.0)
    single = ispec.extract_ispec(current, gmid, 27.0)["ispec"]
    double = ispec.extract_ispec(2 * current, gmid, 27.0)["ispec"]
    assert double / single == pytest.approx(2.0, rel=1e-6)


def test_wrong_temperature_moves_n():
    current, gmid = acm_curve(60e-9, 1.4, 70.0)
    at_27 = ispec.extract_ispec(current, gmid, 27.0)
    assert abs(at_27["n"] / 1.4 - 1) > 0.1


def test_sweep_file_from_cases():
    voltage, current = ispec.read_sweep(CASES / "acm_sweep.txt")
    voltage, current = ispec.usable_range(voltage, current, 27.0)
    fit = ispec.extract_ispec(current, ispec.gm_over_id_from_sweep(voltage, current), 27.0)
    assert fit["ispec"] == pytest.approx(150e-9, rel=0.02)
    assert fit["n"] == pytest.approx(1.3, rel=0.02)
    assert ispec.gate_voltage_at(3 * fit["ispec"], voltage, current) == pytest.approx(0.3, abs=2e-3)


def test_leakage_floor_is_trimmed():
    gate, current = acm_sweep(100e-9, 1.3, 27.0)
    floored = current + 2e-12
    voltage, kept = ispec.usable_range(gate, floored, 27.0)
    assert kept[0] > 1e-11
    fit = ispec.extract_ispec(kept, ispec.gm_over_id_from_sweep(voltage, kept), 27.0)
    assert fit["ispec"] == pytest.approx(100e-9, rel=0.02)


@pytest.mark.parametrize("current, gmid", [
    (np.array([]), np.array([])),
    (np.full(50, np.nan), np.full(50, 30.0)),
])
def test_garbled_curve_raises(current, gmid):
    with pytest.raises(ValueError):
        ispec.extract_ispec(current, gmid, 27.0)


def test_nan_inside_curve_raises():
    current, gmid = acm_curve(100e-9, 1.3, 27.0)
    gmid[300] = np.nan
    with pytest.raises(ValueError):
        ispec.extract_ispec(current, gmid, 27.0)


def test_negative_current_raises():
    current, gmid = acm_curve(100e-9, 1.3, 27.0)
    current[0] = -1e-12
    with pytest.raises(ValueError):
        ispec.extract_ispec(current, gmid, 27.0)


def test_never_strong_inversion_raises():
    current, gmid = acm_curve(100e-9, 1.3, 27.0, ic_high=5.0)
    with pytest.raises(ValueError, match="strong inversion"):
        ispec.extract_ispec(current, gmid, 27.0)


def test_never_weak_inversion_raises():
    current, gmid = acm_curve(100e-9, 1.3, 27.0, ic_low=0.3)
    with pytest.raises(ValueError, match="weak inversion"):
        ispec.extract_ispec(current, gmid, 27.0)


def test_above_thermal_limit_raises():
    current, gmid = acm_curve(100e-9, 0.9, 27.0)
    with pytest.raises(ValueError):
        ispec.extract_ispec(current, gmid, 27.0)


def test_noise_split():
    frequency = np.logspace(1, 7, 121)
    flicker_at_10k = 20e-9
    white = 25e-9
    density = np.sqrt(flicker_at_10k ** 2 * 1e4 / frequency + white ** 2)
    flicker, floor, exponent = ispec.split_noise(frequency, density)
    assert flicker == pytest.approx(flicker_at_10k, rel=0.01)
    assert floor == pytest.approx(white, rel=0.01)
    assert exponent == pytest.approx(1.0, abs=0.01)


def test_noise_split_rejects_short_band():
    frequency = np.logspace(1, 3, 21)
    with pytest.raises(ValueError):
        ispec.split_noise(frequency, np.full(21, 1e-8))


# ngspice runs, with stand-ins for ngspice

def fake_pdk(tmp_path):
    folder = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("* stand-in\n")
    return tmp_path / "pdk"


def fake_ngspice(tmp_path, body):
    script = tmp_path / "fake-ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


def test_ngspice_failure_raises(tmp_path):
    ngspice = fake_ngspice(tmp_path, "echo 'Error: unknown subckt'; exit 1")
    with pytest.raises(ispec.CharacterizationError, match="exited with 1"):
        ispec.characterize(ispec.CORNERS["tt"], tmp_path / "build", fake_pdk(tmp_path), ngspice)


def test_ngspice_without_data_raises(tmp_path):
    ngspice = fake_ngspice(tmp_path, "exit 0")
    with pytest.raises(ispec.CharacterizationError, match="no such file"):
        ispec.characterize(ispec.CORNERS["tt"], tmp_path / "build", fake_pdk(tmp_path), ngspice)


def test_ngspice_garbled_data_raises(tmp_path):
    ngspice = fake_ngspice(tmp_path, "printf '0.1 1e-9\\n0.2 oops\\n' > nmos_sweep.txt; exit 0")
    with pytest.raises(ispec.CharacterizationError, match="not a line of numbers"):
        ispec.characterize(ispec.CORNERS["tt"], tmp_path / "build", fake_pdk(tmp_path), ngspice)


def test_transient_op_raises(tmp_path):
    ngspice = fake_ngspice(tmp_path, "echo 'Note: Transient op started'; exit 0")
    with pytest.raises(ispec.CharacterizationError, match="transient op"):
        ispec.characterize(ispec.CORNERS["tt"], tmp_path / "build", fake_pdk(tmp_path), ngspice)


def test_missing_value_line_raises():
    with pytest.raises(ispec.CharacterizationError):
        ispec.parse_values("gate_current = 1e-12\n", ("gate_current", "drain_current"), "log")
    with pytest.raises(ispec.CharacterizationError):
        ispec.parse_values("gate_current = nan\n", ("gate_current",), "log")
    assert ispec.parse_values("gate_current = 2.5E-11\n", ("gate_current",), "log") == {"gate_current": 2.5e-11}


def test_cli_fails_on_a_kit_that_is_not_there(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    completed = subprocess.run([sys.executable, "-m", "telota.ispec", "--corner", "tt", "--build",
                                str(tmp_path / "build")], cwd=ROOT, env=environment,
                               capture_output=True, text=True)
    assert completed.returncode != 0
    assert "spiceinit" in completed.stderr
    assert not (tmp_path / "build" / "ispec" / "tt.json").exists()


def test_decks_name_the_corner():
    deck = ispec.sweep_deck(ispec.CORNERS["ss"], "/pdk")
    assert "cornerMOSlv.lib mos_ss" in deck
    assert ".temp 0" in deck
    gate = ispec.gate_deck(ispec.CORNERS["ff"], "/pdk")
    assert "mos_ff" in gate and ".temp 70" in gate and "w=45u l=2.2u" in gate
