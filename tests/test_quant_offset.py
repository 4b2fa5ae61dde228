import pytest

from conftest import printed


@pytest.fixture(scope="module")
def searches(shifted):
    return shifted("quant_offset", (0.003, -0.005, 0.04), 600)


@pytest.mark.parametrize("shift", [0.003, -0.005])
def test_known_shift_comes_back_with_its_sign_turned(searches, shift):
    text = searches[shift]
    assert printed(text, "quant_offset_signed_mv") == pytest.approx(-shift * 1e3, abs=0.05)
    assert printed(text, "quant_offset_mv") == pytest.approx(abs(shift) * 1e3, abs=0.05)
    assert printed(text, "quant_offset_input_uv") == pytest.approx(abs(shift) * 1e6 * 2.25 / 8224, rel=0.02)


def test_offset_beyond_the_search_range_fails(searches):
    assert "no decision change within 32 mV" in searches[0.04]
    assert "quant_offset_mv=" not in searches[0.04]
