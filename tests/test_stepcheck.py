import pytest

from clista.stepcheck import StepCheckError, compare, main, read_strobes


def log(v1, v2, y):
    lines = ["Note: ngspice chatter", "ybits = 5"]
    for cycle, (a, b, c) in enumerate(zip(v1, v2, y), start=2):
        lines += [f"v1_uv_{cycle} = {a}", f"v2_uv_{cycle} = {b}", f"y_{cycle} = {c}"]
    return "\n".join(lines)


CYCLES = 30
BASE = log([100.0 * k for k in range(CYCLES)], [-50.0 * k for k in range(CYCLES)], [k % 2 for k in range(CYCLES)])


def shifted(dv1=0.0, dv2=0.0, cycle=7, flip=False):
    v1 = [100.0 * k + (dv1 if k == cycle else 0.0) for k in range(CYCLES)]
    v2 = [-50.0 * k + (dv2 if k == cycle else 0.0) for k in range(CYCLES)]
    y = [(1 - k % 2) if flip and k == cycle else k % 2 for k in range(CYCLES)]
    return log(v1, v2, y)


def test_identical_runs_pass():
    result = compare(read_strobes(BASE), read_strobes(BASE))
    assert result == {"dv1_max_uv": 0.0, "dv2_max_uv": 0.0, "decisions_differ": 0, "passes": 1}


def test_known_difference_and_limit():
    result = compare(read_strobes(BASE), read_strobes(shifted(dv1=-9.5, dv2=4.0)))
    assert result["dv1_max_uv"] == pytest.approx(9.5)
    assert result["dv2_max_uv"] == pytest.approx(4.0)
    assert result["passes"] == 1
    result = compare(read_strobes(BASE), read_strobes(shifted(dv2=-10.5)))
    assert result["dv2_max_uv"] == pytest.approx(10.5)
    assert result["passes"] == 0


def test_largest_difference_in_both_orders():
    one = shifted(dv1=3.0, cycle=4)
    two = shifted(dv1=-8.0, cycle=20)
    assert compare(read_strobes(one), read_strobes(two))["dv1_max_uv"] == pytest.approx(8.0)
    assert compare(read_strobes(two), read_strobes(one))["dv1_max_uv"] == pytest.approx(8.0)
    assert compare(read_strobes(BASE), read_strobes(two))["dv1_max_uv"] == pytest.approx(8.0)
    assert compare(read_strobes(two), read_strobes(BASE))["dv1_max_uv"] == pytest.approx(8.0)


def test_flipped_decision_fails():
    result = compare(read_strobes(BASE), read_strobes(shifted(flip=True)))
    assert result["decisions_differ"] == 1
    assert result["passes"] == 0


def test_garbled_and_missing_input_fail():
    with pytest.raises(StepCheckError):
        read_strobes("nothing here")
    with pytest.raises(StepCheckError):
        read_strobes(BASE.replace("v1_uv_5 = 300.0", "v1_uv_5 = nan"))
    with pytest.raises(StepCheckError):
        read_strobes(BASE.replace("v2_uv_5 = -150.0", "v2_uv_5 = 1.2.3"))
    with pytest.raises(StepCheckError):
        read_strobes(BASE.replace("y_5 = 1", ""))
    with pytest.raises(StepCheckError):
        read_strobes(BASE.replace("y_5 = 1", "y_5 = 0.5"))
    with pytest.raises(StepCheckError):
        read_strobes(BASE + "\nv1_uv_5 = 300.0")
    short = log([1.0] * 10, [1.0] * 10, [0] * 10)
    with pytest.raises(StepCheckError):
        compare(read_strobes(short), read_strobes(short))
    with pytest.raises(StepCheckError):
        compare(read_strobes(BASE), read_strobes(BASE.replace("v1_uv_31", "v1_uv_99")))


def test_command_line(tmp_path, capsys):
    reference = tmp_path / "reference.log"
    candidate = tmp_path / "candidate.log"
    reference.write_text(BASE)
    candidate.write_text(shifted(dv1=12.0))
    assert main([str(reference), str(reference)]) == 0
    assert main([str(reference), str(candidate)]) == 1
    assert "dv1_max_uv = 12" in capsys.readouterr().out
    assert main([str(reference), str(tmp_path / "absent.log")]) == 2
