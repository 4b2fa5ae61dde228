import pytest

from clista.codes import CodeError, code_error_lsb, gain_error, lsb_volts, offset, to_volts, weight_sum, worst
from clista.screen import screen


def test_weight_sum_and_lsb():
    assert weight_sum(256) == 32640
    assert weight_sum(1024) == 523776
    assert lsb_volts(256) == pytest.approx(366.2e-6, rel=1e-3)
    assert lsb_volts(128) == pytest.approx(1.465e-3, rel=1e-3)


def test_code_to_volts_known_answers():
    assert to_volts(0, 128) == pytest.approx(-1.5)
    assert to_volts(8128, 128) == pytest.approx(1.5)
    assert to_volts(4064, 128) == pytest.approx(0.0)
    # three quarters of full scale is +0.5 Vref
    assert to_volts(6096, 128) == pytest.approx(0.75)


def test_offset_sign_and_size():
    # 16320 is mid-scale at N = 256, and each count is 91.9 uV
    assert offset(16320, 256) == pytest.approx(0.0)
    assert offset(16321, 256) == pytest.approx(91.91e-6, rel=1e-3)
    assert offset(16319, 256) == pytest.approx(-91.91e-6, rel=1e-3)


def test_gain_error_known_answer():
    # an ideal TM=10 code is u = 1/2, three quarters of full scale
    assert gain_error(16320, 24480, 256) == pytest.approx(0.0, abs=1e-12)
    # 13 counts high is 13 x 91.9 uV over 0.75 V
    assert gain_error(16320, 24493, 256) * 100 == pytest.approx(0.1593, rel=1e-3)
    # offset common to both codes cancels
    assert gain_error(16330, 24490, 256) == pytest.approx(0.0, abs=1e-12)
    assert gain_error(16320, 24467, 256) < 0


def test_code_error_sign():
    assert code_error_lsb(6096, 0.75, 128) == pytest.approx(0.0, abs=1e-9)
    # a count of D is 2 Vref / C(N,2), about a quarter of an LSB at N = 128
    step = 2 * 1.5 / weight_sum(128)
    assert code_error_lsb(6097, 0.75, 128) == pytest.approx(step / lsb_volts(128))
    assert code_error_lsb(6095, 0.75, 128) < 0


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.5, -1.5]) == -1.5
    assert worst([-1.5, 0.5]) == -1.5
    assert worst([2.0, -1.0]) == 2.0
    assert worst([-1.0, 2.0]) == 2.0


@pytest.mark.parametrize("code", [-1, 8129, 1.5, "12", None, True])
def test_bad_codes_fail(code):
    with pytest.raises(CodeError):
        to_volts(code, 128)


@pytest.mark.parametrize("n", [0, 3, 128.0, "256", None])
def test_bad_cycle_counts_fail(n):
    with pytest.raises(CodeError):
        to_volts(100, n)


def test_worst_of_nothing_fails():
    with pytest.raises(CodeError):
        worst([])


def test_screen_verdicts():
    assert screen(16320, 24480) == (pytest.approx(0.0), pytest.approx(0.0, abs=1e-12), True)
    # five counts of offset is 460 uV, over the 400 uV limit
    assert screen(16325, 24485)[2] is False
    # 0.16 % of gain error fails
    assert screen(16320, 24493)[2] is False
