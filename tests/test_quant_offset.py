import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SHIFTS = (0.003, -0.005, 0.04)


@pytest.fixture(scope="module")
def searches(tmp_path_factory):
    """The search at tt with each known input difference, all runs at once."""
    folder = tmp_path_factory.mktemp("quant_offset")
    runs = {
        shift: subprocess.Popen(
            ["signoff", "sim", "signoff/clista.toml", "quant_offset", "--corner", "tt", "--samples", "0",
             "--at", f"vshift={shift}", "--out", str(folder / f"run_{shift}")],
            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for shift in SHIFTS
    }
    return {shift: process.communicate(timeout=600)[0] for shift, process in runs.items()}


def figure(text, name):
    match = re.search(rf"\b{name}=(-?[0-9.eE+-]+)", text)
    assert match, text
    return float(match.group(1))


@pytest.mark.parametrize("shift", [0.003, -0.005])
def test_known_shift_comes_back_with_its_sign_turned(searches, shift):
    text = searches[shift]
    assert figure(text, "quant_offset_signed_mv") == pytest.approx(-shift * 1e3, abs=0.05)
    assert figure(text, "quant_offset_mv") == pytest.approx(abs(shift) * 1e3, abs=0.05)
    assert figure(text, "quant_offset_input_uv") == pytest.approx(abs(shift) * 1e6 * 2.25 / 8224, rel=0.02)


def test_offset_beyond_the_search_range_fails(searches):
    assert "no decision change within 32 mV" in searches[0.04]
    assert "quant_offset_mv=" not in searches[0.04]
