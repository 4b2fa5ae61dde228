import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_shifted(bench, shifts, folder, timeout):
    """The bench at tt with each known input difference vshift, all runs at once."""
    runs = {
        shift: subprocess.Popen(
            ["signoff", "sim", "signoff/clista.toml", bench, "--corner", "tt", "--samples", "0",
             "--at", f"vshift={shift}", "--out", str(folder / f"run_{shift}")],
            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for shift in shifts
    }
    return {shift: process.communicate(timeout=timeout)[0] for shift, process in runs.items()}


def printed(text, name):
    """A figure as signoff sim prints it, name=value."""
    match = re.search(rf"\b{name}=(-?[0-9.eE+-]+)", text)
    assert match, text
    return float(match.group(1))


@pytest.fixture(scope="module")
def shifted(tmp_path_factory):
    return lambda bench, shifts, timeout: run_shifted(bench, shifts, tmp_path_factory.mktemp(bench), timeout)
