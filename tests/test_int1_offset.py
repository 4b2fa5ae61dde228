import pytest

from conftest import printed


@pytest.fixture(scope="module")
def readings(shifted):
    return shifted("int1_offset", (0.001, -0.002, 0.3), 900)


def test_input_difference_reads_back_with_its_size_and_sign(readings):
    up = printed(readings[0.001], "switch_offset_signed_uv")
    down = printed(readings[-0.002], "switch_offset_signed_uv")
    assert up - down == pytest.approx(3000, rel=0.01)
    assert up > 0 > down


def test_input_far_from_zero_fails(readings):
    assert "moved v1 by more than 100 mV" in readings[0.3]
    assert "switch_offset_uv=" not in readings[0.3]
