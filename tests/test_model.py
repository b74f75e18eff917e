import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from telota import model

ROOT = Path(__file__).resolve().parent.parent

# A0 = 3000, poles at 500 Hz and 900 kHz, zero at 200 kHz: the shape of the core below 1 MHz
KNOWN = {"adm": 3000.0, "fp1": 500.0, "fp2": 900e3, "fz": 200e3}


def grid(low=1.0, high=1e6, per_decade=20):
    return np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)


# two-pole fit

def test_two_pole_fit_returns_its_parameters():
    frequency = grid()
    fitted = model.fit_two_pole(frequency, model.two_pole(frequency, **KNOWN))
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-3), name


def test_doubled_response_doubles_the_gain_alone():
    frequency = grid()
    fitted = model.fit_two_pole(frequency, 2 * model.two_pole(frequency, **KNOWN))
    assert fitted["adm"] == pytest.approx(6000, rel=1e-3)
    assert fitted["fp1"] == pytest.approx(500, rel=1e-3)


def test_right_half_plane_zero_comes_back_negative():
    frequency = grid()
    fitted = model.fit_two_pole(frequency, model.two_pole(frequency, **dict(KNOWN, fz=-200e3)))
    assert fitted["fz"] == pytest.approx(-200e3, rel=1e-3)


def test_poles_come_back_in_order_whichever_is_given_first():
    frequency = grid()
    fitted = model.fit_two_pole(frequency, model.two_pole(frequency, **dict(KNOWN, fp1=900e3, fp2=500.0)))
    assert fitted["fp1"] == pytest.approx(500, rel=1e-3)
    assert fitted["fp2"] == pytest.approx(900e3, rel=1e-3)


def test_inverted_response_is_refused():
    frequency = grid()
    with pytest.raises(ValueError, match="not positive"):
        model.fit_two_pole(frequency, -model.two_pole(frequency, **KNOWN))


@pytest.mark.parametrize("damage", ["nan", "short", "unsorted"])
def test_bad_fit_input_is_refused(damage):
    frequency = grid()
    response = model.two_pole(frequency, **KNOWN)
    if damage == "nan":
        response[10] = np.nan
    elif damage == "short":
        frequency, response = frequency[:5], response[:5]
    else:
        frequency = frequency[::-1]
    with pytest.raises(ValueError):
        model.fit_two_pole(frequency, response)


# noise, input and swing

def test_noise_fit_returns_white_and_corner():
    frequency = grid(10, 20e3)
    white, corner = model.fit_noise(frequency, (40e-9) ** 2 * (1 + 5e3 / frequency))
    assert white == pytest.approx(40e-9, rel=1e-6)
    assert corner == pytest.approx(5e3, rel=1e-6)


def test_noise_fit_sees_a_doubled_density():
    frequency = grid(10, 20e3)
    white, _ = model.fit_noise(frequency, 2 * (40e-9) ** 2 * (1 + 5e3 / frequency))
    assert white == pytest.approx(40e-9 * math.sqrt(2), rel=1e-6)


def test_noise_fit_refuses_a_negative_density():
    frequency = grid(10, 20e3)
    with pytest.raises(ValueError):
        model.fit_noise(frequency, -(40e-9) ** 2 * np.ones_like(frequency))


def test_input_capacitance_and_its_sign():
    frequency = grid(1e3, 1e6)
    voltage = 0.5 * np.ones_like(frequency)
    current = 2j * math.pi * frequency * 0.38e-12 * voltage
    assert model.input_capacitance(frequency, current, voltage, 100e3) == pytest.approx(0.38e-12, rel=1e-9)
    assert model.input_capacitance(frequency, -current, voltage, 100e3) == pytest.approx(-0.38e-12, rel=1e-9)
    with pytest.raises(ValueError):
        model.input_capacitance(frequency, current, voltage, 10e6)


@pytest.mark.parametrize("first, second", [((0.05, 1.15), (0.02, 1.18)), ((0.02, 1.18), (0.05, 1.15))])
def test_swing_takes_the_narrower_side_in_either_order(first, second):
    step = np.linspace(-0.3, 0.3, 7)
    op = np.linspace(first[0], first[1], 7)
    on = np.linspace(second[1], second[0], 7)
    high, low = model.output_swing(np.column_stack([step, op, step, on]))
    assert high == pytest.approx(1.15)
    assert low == pytest.approx(0.05)


def test_swing_refuses_a_short_table():
    with pytest.raises(ValueError):
        model.output_swing(np.ones((5, 3)))


# bandwidth

def test_upper_edge_of_one_pole():
    frequency = grid(1, 10e6, 40)
    s = 2j * math.pi * frequency
    assert model.upper_edge(frequency, 10 / (1 + s / (2 * math.pi * 100e3))) == pytest.approx(100e3, rel=5e-3)


def test_upper_edge_of_two_equal_poles_with_a_low_edge():
    # |1 / (1 + jx)^2| = 1 / sqrt(2) at x = sqrt(sqrt(2) - 1); the 40 Hz edge costs under 0.01 dB at 1 kHz
    frequency = grid(1, 10e6, 40)
    s = 2j * math.pi * frequency
    band = 10 * (s / (2 * math.pi * 40)) / (1 + s / (2 * math.pi * 40)) / (1 + s / (2 * math.pi * 100e3)) ** 2
    assert model.upper_edge(frequency, band) == pytest.approx(100e3 * math.sqrt(math.sqrt(2) - 1), rel=5e-3)


def test_upper_edge_refuses_a_response_that_never_falls():
    frequency = grid(1, 1e6)
    with pytest.raises(ValueError, match="never falls"):
        model.upper_edge(frequency, 10 * np.ones_like(frequency, dtype=complex))


def test_upper_edge_refuses_nan():
    frequency = grid(1, 1e6)
    response = 10 / (1 + 1j * frequency / 1e5)
    response[3] = np.nan
    with pytest.raises(ValueError):
        model.upper_edge(frequency, response)


@pytest.mark.parametrize("model_hz, transistor_hz, error", [
    (110e3, 100e3, 10.0), (100e3, 110e3, 100 / 11), (200e3, 100e3, 100.0), (50e3, 100e3, 50.0)])
def test_bw_error_in_both_orders(model_hz, transistor_hz, error):
    assert model.bw_error_pct(model_hz, transistor_hz) == pytest.approx(error)


@pytest.mark.parametrize("model_hz, transistor_hz", [(-1e5, 1e5), (1e5, 0.0), (math.nan, 1e5)])
def test_bw_error_refuses_a_bad_bandwidth(model_hz, transistor_hz):
    with pytest.raises(ValueError):
        model.bw_error_pct(model_hz, transistor_hz)


# logs, tables and decks

def test_log_errors_catch_refusals_and_failed_measures():
    log = "drift_p_mv = 0.1\nError: outputs not within 30 mV of vcm\n meas ac f_high_hz when gdb=lim fall=last failed!\n"
    assert len(model.log_errors(log)) == 2
    assert model.log_errors("drift_p_mv = 0.1\nNote: Transient op finished successfully\n") == []


@pytest.mark.parametrize("content", [None, "1 2 3\n2 2 ngspice stopped\n", "# header only\n"])
def test_garbled_or_missing_table_fails(tmp_path, content):
    path = tmp_path / "closed.dat"
    if content is not None:
        path.write_text(content)
    with pytest.raises(ValueError):
        model.complex_columns(model.read_wrdata(path), 1)


def test_complex_columns_need_three_per_vector():
    table = np.column_stack([[1.0, 2.0], [1.0, 1.0], [0.0, 0.0], [1.0, 2.0], [3.0, 3.0]])
    with pytest.raises(ValueError, match="columns"):
        model.complex_columns(table, 2)


def test_complex_columns_need_one_frequency_axis():
    table = np.column_stack([[1.0, 2.0], [1.0, 1.0], [0.0, 0.0], [1.0, 3.0], [3.0, 3.0], [0.0, 0.0]])
    with pytest.raises(ValueError, match="frequency"):
        model.complex_columns(table, 2)


def test_cells_without_takes_out_one_subcircuit():
    netlist = ".subckt telota_core a b\nM1 a b\n.ends telota_core\n.subckt telota_bias c\nR1 c 0 1\n.ends telota_bias\n"
    kept = model.cells_without(netlist, "telota_core")
    assert "telota_core" not in kept and ".subckt telota_bias c" in kept
    with pytest.raises(model.BenchError):
        model.cells_without(kept, "telota_core")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# the Verilog-A model on its own

PROBE = """telota_ota alone
.model ota telota_ota adm=3000 fp1=40 fp2=1e8 fz=1e12 cin=0.3p ig=5p vn_white=50n f_corner=2k vout_max=1.0 vout_min=0.1 idd=5u
Vdd vdd 0 1.2
Vcm vcm 0 0.45
Vp ip 0 dc 0.45 ac 0.5
Vn in 0 dc 0.45 ac 0.5 180
N1 ip in op on op on vcm vbp vrz 0 vdd 0 ota
Rbp vbp 0 1meg
Rrz vrz 0 1meg
.control
op
let idd = -i(vdd)
let ig = i(vp)
let cm = (v(op) + v(on)) / 2
print idd ig cm
ac dec 20 1 10meg
let g = abs(v(op) - v(on))
let cin = imag(i(vp)) / (2 * pi * frequency * 0.5)
meas ac gain_1 find g at=1
meas ac unity when g=1
meas ac cin_100k find cin at=100k
dc vp 0.3 0.6 0.01
let top = maximum(v(op))
let bottom = minimum(v(op))
print top bottom
noise v(op,on) vp dec 10 10 100k
setplot noise1
let vn_10 = inoise_spectrum[0]
let vn_10k = inoise_spectrum[30]
print vn_10 vn_10k
.endc
.end
"""


def run_model_deck(folder, text):
    """The figures that a deck printed, with the model compiled from model/telota_ota.va."""
    osdi = folder / "telota_ota.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "telota_ota.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi}'\n")
    (folder / "probe.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin:/usr/local/bin", "HOME": str(folder)})
    log = done.stdout + done.stderr
    assert model.log_errors(log) == [], log[-2000:]
    return model.figures(log)


def test_verilog_a_model_has_its_parameters(tmp_path):
    found = run_model_deck(tmp_path, PROBE)
    assert found["gain_1"] == pytest.approx(3000, rel=1e-3)
    assert found["unity"] == pytest.approx(3000 * 40, rel=0.01)
    # ngspice reads the current into the source, so the model's gate current out of ip reads positive
    assert found["ig"] == pytest.approx(5e-12, rel=1e-6)
    assert found["idd"] == pytest.approx(5e-6, rel=1e-6)
    assert found["cm"] == pytest.approx(0.45, abs=1e-9)
    assert found["cin_100k"] == pytest.approx(-0.3e-12, rel=1e-3)
    assert found["top"] == pytest.approx(1.0, abs=2e-3)
    assert found["bottom"] == pytest.approx(0.1, abs=2e-3)
    assert found["vn_10"] == pytest.approx(50e-9 * math.sqrt(1 + 2e3 / 10), rel=1e-3)
    assert found["vn_10k"] == pytest.approx(50e-9 * math.sqrt(1.2), rel=1e-3)


LOADED = """telota_ota with 1 kOhm from op to vcm
.model ota telota_ota adm=3000 fp1=40 fp2=1e8 fz=1e12 vout_max=1.0 vout_min=0.1 rout={rout}
Vdd vdd 0 1.2
Vcm vcm 0 0.45
Vp ip 0 0.45005
Vn in 0 0.44995
N1 ip in op on op on vcm vbp vrz 0 vdd 0 ota
Rload op vcm 1k
.control
op
let up_mv = 1000 * (v(op) - v(vcm))
let down_mv = 1000 * (v(vcm) - v(on))
print up_mv down_mv
.endc
.end
"""


@pytest.mark.parametrize("rout, loaded_mv", [(1e3, 75.0), (3e3, 37.5)])
def test_output_resistance_divides_with_a_load(tmp_path, rout, loaded_mv):
    found = run_model_deck(tmp_path, LOADED.format(rout=rout))
    # 0.1 mV times 3000 is 300 mV differential, 150 mV a side; the unloaded side keeps it
    assert found["down_mv"] == pytest.approx(150.0, rel=2e-3)
    assert found["up_mv"] == pytest.approx(loaded_mv, rel=2e-3)


def test_tail_checks_leave_the_model_deck_alone():
    transistors = model.closed_body("run.dat")
    behavioural = model.closed_body("run.dat", tail=False)
    assert "x1_tail" in transistors and "hold_release.inc" in transistors
    assert "x1_tail" not in behavioural and "tail_vds" not in behavioural
    assert "rhold" in behavioural and "xdut.xcore.x2_" not in behavioural
    for kept in ("move_p_mv > 10", "drift_p_mv > 2", "not within 30 mV", "meas ac f_high_hz", "seeds_take.inc"):
        assert kept in behavioural


def test_without_tail_drops_the_whole_check():
    deck = "let a = 1\nif tail_vds < 0.1\n  echo \"Error: tail\"\nend\nprint a tail_vds_mv\nif a > 2\n  echo x\nend\n"
    assert model.without_tail(deck) == "let a = 1\nprint a\nif a > 2\n  echo x\nend\n"


def test_without_tail_drops_the_core_nodesets():
    deck = ".nodeset v(xdut.xp)=0.45\n.nodeset v(xdut.xcore.x2_g5p)=0 v(xdut.xcore.x2_g5n)=0\nop\n"
    assert model.without_tail(deck) == ".nodeset v(xdut.xp)=0.45\nop\n"


def test_node_voltages_leave_out_branches():
    log = "Note: op\nop = 4.5e-01\nxcore.x1_tail = 7.1e-01\nvsp#branch = -1.2e-11\n@m.x1[id] = 1e-6\n"
    assert model.node_voltages(log) == {"op": 0.45, "xcore.x1_tail": 0.71}


def test_node_voltages_of_an_empty_log_fail():
    with pytest.raises(model.BenchError, match="no node voltages"):
        model.node_voltages("Error: singular matrix\n")
