import cmath
import math

import pytest

from clista import drawnloop
from clista.codes import CodeError
from clista.converter import SimulationError

# NETLIST BREAK
CELL = """* cell
.subckt cell VDD VSS OIP OIN
X1 xota_xn oip xota_tail VSS sg13_hv_nmos w=4u l=2u
X2 xota_tail OIP xota_xn VSS sg13_hv_nmos w=4u l=2u
X3 xota_xp oin
+ xota_tail VSS sg13_hv_nmos w=8u l=2u m=2
X4 oip chop vga VSS sg13_hv_nmos w=2u l=0.45u
X5 xota_sense oip vss VSS sg13_hv_nmos w=1u l=1u
X6 xota_xp oin xota_tail VDD sg13_hv_pmos w=4u l=2u
C1 oip VSS 1f
.ends
"""


def test_break_moves_pair_gates_only():
    text, counts = drawnloop.break_loop(CELL)
    assert counts == {"oip": 2, "oin": 1}
    lines = text.splitlines()
    assert "X1 xota_xn oip_gate xota_tail VSS sg13_hv_nmos w=4u l=2u" in lines
    assert "X2 xota_tail oip_gate xota_xn VSS sg13_hv_nmos w=4u l=2u" in lines
    assert "X3 xota_xp oin_gate xota_tail VSS sg13_hv_nmos w=8u l=2u m=2" in lines
    for kept in ("X4 oip chop vga VSS sg13_hv_nmos w=2u l=0.45u", "X5 xota_sense oip vss VSS sg13_hv_nmos w=1u l=1u",
                 "X6 xota_xp oin xota_tail VDD sg13_hv_pmos w=4u l=2u", "C1 oip VSS 1f"):
        assert kept in lines
    assert sum(line.count("_gate") for line in lines) == 3


def test_break_needs_both_nets():
    text = CELL.replace("X3 xota_xp oin\n+ xota_tail", "X3 xota_xp vga\n+ xota_tail")
    with pytest.raises(CodeError, match="gate on oin"):
        drawnloop.break_loop(text)


def test_break_needs_the_tail():
    with pytest.raises(CodeError, match="channel on xota_tail"):
        drawnloop.break_loop(CELL.replace("xota_tail", "xota_tl"))


@pytest.mark.parametrize("garbled", [
    "",
    CELL.replace(".ends\n", ""),
    CELL.replace(".subckt cell", "* .subckt cell"),
    CELL + CELL,
    "+ w=1u\n" + CELL,
    CELL.replace("X1 xota_xn oip xota_tail VSS", "X1 xota_xn oip xota_tail"),
    CELL.replace("C1 oip VSS 1f", "C1 oip_gate VSS 1f"),
])
def test_break_refuses_garbled_netlists(garbled):
    with pytest.raises(CodeError):
        drawnloop.break_loop(garbled)


# PHASE MARGIN
def two_pole(p1, p2, fu, sign=1, points_per_decade=40):
    gain = math.hypot(1, fu / p1) * math.hypot(1, fu / p2)
    freqs = [10 ** (step / points_per_decade) for step in range(9 * points_per_decade + 1)]
    values = [sign * gain / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in freqs]
    return freqs, values, gain


@pytest.mark.parametrize("p2, margin", [(10e6, 45.0057), (30e6, 71.5592)])
def test_margin_of_two_pole_loop(p2, margin):
    freqs, values, gain = two_pole(1e3, p2, 10e6)
    result = drawnloop.loop_margin(freqs, values)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert result["ugf_hz"] == pytest.approx(10e6, rel=0.01)
    assert result["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert result["crossings"] == 1


def test_margin_of_positive_feedback_is_negative():
    freqs, values, _ = two_pole(1e3, 10e6, 10e6, sign=-1)
    assert drawnloop.loop_margin(freqs, values)["pm_deg"] == pytest.approx(45.0057 - 180, abs=0.2)


def response(gains_db, phases_deg):
    return [10 ** (gain / 20) * cmath.exp(1j * math.radians(phase)) for gain, phase in zip(gains_db, phases_deg)]


@pytest.mark.parametrize("phases", [[-10, -110, -110, -150], [-100, -160, -60, -20]])
def test_margin_is_the_worst_crossing(phases):
    freqs = [1, 10, 100, 1000]
    result = drawnloop.loop_margin(freqs, response([20, -20, 20, -20], phases))
    assert result["crossings"] == 3
    assert result["pm_deg"] == pytest.approx(50)
    assert result["ugf_hz"] == pytest.approx(math.sqrt(10))


@pytest.mark.parametrize("freqs, values", [
    ([1, 10], response([20, 10], [0, -10])),
    ([1, 10], response([-3, -10], [0, -10])),
    ([1], response([20], [0])),
    ([10, 1], response([20, -20], [0, -90])),
    ([0, 1], response([20, -20], [0, -90])),
    ([1, 10], [complex(10, 0), complex(float("nan"), 0)]),
    ([1, 10, 100], response([20, -20], [0, -90])),
])
def test_margin_refuses_bad_responses(freqs, values):
    with pytest.raises(CodeError):
        drawnloop.loop_margin(freqs, values)


# DOUBLE INJECTION
def injected(gain, source, load):
    """Voltage ratio and driving-side current share at a break between a source impedance and a load."""
    tv = gain + source / load
    node = 1 / ((1 + gain) / source + 1 / load)
    return tv, (1 + gain) * node / source


def test_double_injection_gives_the_return_ratio():
    omega = 2 * math.pi * 5e6
    gain = 1.3 * cmath.exp(-1j * math.radians(95))
    source = 2e3 + 1 / (1j * omega * 2.2e-12)
    load = 1 / (1j * omega * 30e-15)
    tv, iy = injected(gain, source, load)
    (ratio,) = drawnloop.double_injection([tv], [iy])
    assert ratio == pytest.approx(gain * load / (source + load), rel=1e-9)
    assert abs(tv - ratio) > 0.01 * abs(ratio)


def test_double_injection_refuses_bad_input():
    with pytest.raises(CodeError):
        drawnloop.double_injection([1.0, 2.0], [0.5])
    with pytest.raises(CodeError):
        drawnloop.double_injection([1.0], [1.0])


# FILES AND LOGS
def test_read_response(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" 1.0e+00  2.5e+03 -1.0e+01 \n 1.0e+01  2.4e+03 -9.0e+01 \n")
    freqs, values = drawnloop.read_response(path)
    assert freqs == [1.0, 10.0]
    assert values == [complex(2500, -10), complex(2400, -90)]


@pytest.mark.parametrize("text", [" 1.0 2.0\n", " 1.0 2.0 x\n"])
def test_read_response_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        drawnloop.read_response(path)


def test_read_response_needs_the_file(tmp_path):
    with pytest.raises(SimulationError):
        drawnloop.read_response(tmp_path / "none.txt")


@pytest.mark.parametrize("text, code", [
    ("vocm = 1.5\nloop_done = 1\n", 1),
    ("Error: no such vector\nloop_done = 1\n", 0),
    ("ac simulation(s) aborted\nloop_done = 1\n", 0),
    ("vocm = 1.5\n", 0),
])
def test_check_log_refuses_failed_runs(text, code):
    with pytest.raises(SimulationError):
        drawnloop.check_log(text, code, "run.log")


def test_check_log_passes_a_whole_run():
    drawnloop.check_log("Note: Starting dynamic gmin stepping\nvocm = 1.49\nloop_done = 1\n", 0, "run.log")
