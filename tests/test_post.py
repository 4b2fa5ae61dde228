import math

import pytest

from clista.codes import CodeError
from clista.post import (checked_code, code_from_bits, conv_figures, cycle_samples, rank, read_values, settling_cycle, startup_count,
                         tm_figures)

LOG = """
Note: something ngspice said
drdy1               =  3.250010e-04
ivdd                =  -2.1e-04 from=  6.7e-05 to=  1.97e-04
tran_end = 5.8600000000e-04
"""


def bits(code, vddd=1.2, width=19):
    return [vddd if code >> bit & 1 else 0.0 for bit in range(width)]


# PRINTED VALUES
def test_read_values_known_answer():
    values = read_values(LOG, ["drdy1", "ivdd", "tran_end"])
    assert values == {"drdy1": pytest.approx(325.001e-6), "ivdd": pytest.approx(-2.1e-4), "tran_end": pytest.approx(586e-6)}


@pytest.mark.parametrize("text, message", [
    (LOG.replace("drdy1 ", "drdy2 "), "not printed: drdy1"),
    (LOG.replace("3.250010e-04", "nan"), "drdy1"),
    (LOG.replace("3.250010e-04", "failed"), "drdy1"),
    (LOG.replace("3.250010e-04", "3.25.0e-04"), "drdy1"),
    (LOG + "drdy1 = 3.250010e-04\n", "twice"),
    (LOG + "drdy1 = 3.3e-04\n", "twice"),
    ("", "not printed"),
])
def test_read_values_missing_garbled_or_doubled_fails(text, message):
    with pytest.raises(CodeError, match=message):
        read_values(text, ["drdy1", "ivdd"])


# CODES
def test_code_from_bits_known_answer():
    assert code_from_bits(bits(16318), 1.2) == 16318
    assert code_from_bits(bits(0), 1.2) == 0
    assert code_from_bits(bits(2**19 - 1, 1.08), 1.08) == 2**19 - 1
    # bit 0 is the least significant
    assert code_from_bits([1.2] + [0.0] * 18, 1.2) == 1
    assert code_from_bits([0.0] * 18 + [1.2], 1.2) == 2**18


@pytest.mark.parametrize("volts", [
    bits(16318)[:18],
    bits(16318) + [0.0],
    bits(16318)[:5] + [0.6] + bits(16318)[6:],
    bits(16318)[:5] + [1.0] + bits(16318)[6:],
])
def test_code_from_bits_garbled_fails(volts):
    with pytest.raises(CodeError):
        code_from_bits(volts, 1.2)


def test_checked_code_range():
    assert checked_code(0, 256) == 0
    assert checked_code(32640, 256) == 32640
    for code in (-1, 32641, 2**19 - 1):
        with pytest.raises(CodeError, match="outside 0 to 32640"):
            checked_code(code, 256)


# FIGURES
def test_tm_known_answer():
    figures = tm_figures(16318, 24490, 256)
    count = 3.0 / 32640
    assert figures["offset_signed_uv"] == pytest.approx(-2 * count * 1e6)
    assert figures["offset_uv"] == pytest.approx(183.82, abs=0.01)
    # 10 counts above the ideal 24480 less the -2 counts of offset: 12 counts of 91.9 uV on 0.75 V
    assert figures["gain_error_signed_pct"] == pytest.approx(12 * count / 0.75 * 100)
    assert figures["gain_error_pct"] == pytest.approx(0.14706, rel=1e-4)


def test_tm_signs_and_magnitudes():
    figures = tm_figures(16322, 24470, 256)
    assert figures["offset_signed_uv"] > 0
    assert figures["gain_error_signed_pct"] < 0
    assert figures["gain_error_pct"] == -figures["gain_error_signed_pct"]
    assert figures["offset_uv"] == figures["offset_signed_uv"]


def test_conv_known_answer():
    figures = conv_figures(6098, 2028, 0.75, -0.75, 128)
    step = 3.0 / 8128 / (24.0 / 128**2)
    assert step == pytest.approx(0.252, abs=1e-3)
    assert figures["code_error_pos_signed_lsb"] == pytest.approx(2 * step)
    assert figures["code_error_neg_signed_lsb"] == pytest.approx(-4 * step)
    assert figures["code_error_signed_lsb"] == pytest.approx(-4 * step)
    assert figures["code_error_lsb"] == pytest.approx(4 * step)


def test_conv_worst_in_both_orders():
    first = conv_figures(6092, 2033, 0.75, -0.75, 128)
    assert first["code_error_signed_lsb"] == first["code_error_pos_signed_lsb"] < 0
    second = conv_figures(6097, 2020, 0.75, -0.75, 128)
    assert second["code_error_signed_lsb"] == second["code_error_neg_signed_lsb"] < 0
    assert second["code_error_lsb"] == pytest.approx(abs(second["code_error_neg_signed_lsb"]))


# RANKING
def test_rank_known_answer():
    offsets = [(1, 1.2e-3), (2, -4.3e-3), (3, 0.4e-3), (4, 2.0e-3)]
    assert rank(offsets, range(1, 5)) == [(2, -4.3e-3), (4, 2.0e-3), (1, 1.2e-3), (3, 0.4e-3)]


def test_rank_in_both_orders():
    assert rank([(1, 3e-3), (2, -1e-3)], [1, 2])[0] == (1, 3e-3)
    assert rank([(1, -1e-3), (2, 3e-3)], [1, 2])[0] == (2, 3e-3)
    assert rank([(2, 3e-3), (1, -1e-3)], [1, 2])[0] == (2, 3e-3)
    assert rank([(1, 1e-3), (2, -3e-3)], [1, 2])[0] == (2, -3e-3)
    assert rank([(2, -2e-3), (1, 2e-3)], [1, 2])[0] == (1, 2e-3)


@pytest.mark.parametrize("offsets, message", [
    ([(1, 1e-3)], "no offset for seed 2"),
    ([(1, 1e-3), (2, 2e-3), (2, 3e-3)], "two offsets"),
    ([(1, 1e-3), (2, math.nan)], "no offset"),
    ([(1, 1e-3), (2, "2e-3")], "no offset"),
    ([(1, 1e-3), (2, None)], "no offset"),
    ([(1, 1e-3), (2, 2e-3), (3, 3e-3)], "not ranked"),
    ([], "no offset"),
])
def test_rank_missing_duplicated_or_garbled_fails(offsets, message):
    with pytest.raises(CodeError, match=message):
        rank(offsets, [1, 2])


def test_rank_without_seeds_fails():
    with pytest.raises(CodeError):
        rank([], [])


# POWER-UP
def rising(cycles=40, start=1.05, final=1.5, ratio=0.5):
    """A common mode that halves its distance to final every cycle."""
    return [final - (final - start) * ratio**cycle for cycle in range(cycles)]


def test_settling_cycle_known_answer():
    # 0.45 V * 0.5**k is above 10 mV up to k = 5, the sample of cycle 6
    assert settling_cycle(rising(), 10e-3, 1e-3, 10) == 6
    assert settling_cycle(rising(), 20e-3, 1e-3, 10) == 5
    assert settling_cycle(rising(ratio=0.8), 10e-3, 1e-3, 10) == 18


def test_settling_cycle_from_either_side():
    falling = [3.0 - value for value in rising()]
    assert settling_cycle(falling, 10e-3, 1e-3, 10) == 6
    assert settling_cycle(rising(start=1.95), 10e-3, 1e-3, 10) == 6


def test_settling_cycle_takes_the_last_excursion():
    samples = [1.5] * 40
    samples[2] = 1.3
    samples[11] = 1.512
    assert settling_cycle(samples, 10e-3, 1e-3, 10) == 12
    samples[11] = 1.488
    assert settling_cycle(samples, 10e-3, 1e-3, 10) == 12
    assert settling_cycle([1.5] * 40, 10e-3, 1e-3, 10) == 0


@pytest.mark.parametrize("samples, message", [
    ([1.5 + 0.2e-3 * cycle for cycle in range(40)], "still moving 1.8 mV"),
    (rising(ratio=0.9), "still moving"),
    (rising(cycles=10), "10 samples"),
    ([], "0 samples"),
])
def test_settling_cycle_unsettled_or_short_fails(samples, message):
    with pytest.raises(CodeError, match=message):
        settling_cycle(samples, 10e-3, 1e-3, 10)


def test_settling_cycle_bands_must_nest():
    with pytest.raises(CodeError, match="settled band"):
        settling_cycle(rising(), 1e-3, 10e-3, 10)


def sample_lines(name, values):
    return "".join(f"{name}_c{cycle:02d}           =  {value:.6e}\n" for cycle, value in enumerate(values, 1))


def test_cycle_samples_known_answer():
    text = sample_lines("cm1", [1.1, 1.3, 1.45]) + sample_lines("cm2", [2.0, 1.6, 1.52])
    assert cycle_samples(text, "cm1", 3) == pytest.approx([1.1, 1.3, 1.45])
    assert cycle_samples(text, "cm2", 3) == pytest.approx([2.0, 1.6, 1.52])
    assert cycle_samples(text, "cm2", 2) == pytest.approx([2.0, 1.6])


@pytest.mark.parametrize("text, message", [
    (sample_lines("cm1", [1.1, 1.3]), "not printed: cm1_c03"),
    (sample_lines("cm1", [1.1, 1.3, 1.45]).replace("1.300000e+00", "failed"), "cm1_c02 is not a number"),
    (sample_lines("cm1", [1.1, 1.3, 1.45]) + "cm1_c02 = 1.3\n", "twice"),
])
def test_cycle_samples_missing_or_garbled_fails(text, message):
    with pytest.raises(CodeError, match=message):
        cycle_samples(text, "cm1", 3)


@pytest.mark.parametrize("cycles", [0, -2, 2.0, True])
def test_cycle_samples_bad_count_fails(cycles):
    with pytest.raises(CodeError):
        cycle_samples(sample_lines("cm1", [1.1, 1.3]), "cm1", cycles)


def test_startup_count_known_answer():
    assert [startup_count(settling) for settling in (0, 3, 4, 5, 7, 8, 16)] == [1, 8, 16, 16, 16, 32, 64]


@pytest.mark.parametrize("settling", [-1, 4.0, True, None])
def test_startup_count_bad_settling_fails(settling):
    with pytest.raises(CodeError):
        startup_count(settling)
