import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SHIFTS = (0.001, -0.002, 0.3)


@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    """The bench at tt with each known input difference, all runs at once."""
    folder = tmp_path_factory.mktemp("int1_offset")
    runs = {
        shift: subprocess.Popen(
            ["signoff", "sim", "signoff/clista.toml", "int1_offset", "--corner", "tt", "--samples", "0",
             "--at", f"vshift={shift}", "--out", str(folder / f"run_{shift}")],
            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for shift in SHIFTS
    }
    return {shift: process.communicate(timeout=900)[0] for shift, process in runs.items()}


def figure(text, name):
    match = re.search(rf"\b{name}=(-?[0-9.eE+-]+)", text)
    assert match, text
    return float(match.group(1))


def test_input_difference_reads_back_with_its_size_and_sign(readings):
    up = figure(readings[0.001], "switch_offset_signed_uv")
    down = figure(readings[-0.002], "switch_offset_signed_uv")
    assert up - down == pytest.approx(3000, rel=0.01)
    assert up > 0 > down


def test_input_far_from_zero_fails(readings):
    assert "moved v1 by more than 100 mV" in readings[0.3]
    assert "switch_offset_uv=" not in readings[0.3]
