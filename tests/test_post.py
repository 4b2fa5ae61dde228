import pytest

from clista.codes import CodeError
from clista.post import conv_figures, main, tm_figures

CONV = """
Note: something ngspice said
osr_n = 128
vref_v = 1.5
vin_pos_v = 0.75
code_pos = 6098
vin_neg_v = -0.75
code_neg = 2028
"""

TM = """
osr_n = 256
vref_v = 1.5
code01 = 16318
code10 = 24490
vos1_mv = 2.1
"""


def test_conv_known_answer():
    figures = conv_figures(CONV)
    step = 3.0 / 8128 / (24.0 / 128**2)
    assert figures["code_error_pos_signed_lsb"] == pytest.approx(2 * step)
    assert figures["code_error_neg_signed_lsb"] == pytest.approx(-4 * step)
    assert figures["code_error_signed_lsb"] == pytest.approx(-4 * step)
    assert figures["code_error_lsb"] == pytest.approx(4 * step)


def test_conv_worst_in_both_orders():
    swapped = CONV.replace("code_pos = 6098", "code_pos = 6092").replace("code_neg = 2028", "code_neg = 2033")
    figures = conv_figures(swapped)
    assert figures["code_error_signed_lsb"] == figures["code_error_pos_signed_lsb"] < 0
    assert figures["code_error_lsb"] == pytest.approx(abs(figures["code_error_pos_signed_lsb"]))


def test_tm_known_answer():
    figures = tm_figures(TM)
    count = 3.0 / 32640
    assert figures["offset_signed_uv"] == pytest.approx(-2 * count * 1e6)
    assert figures["offset_uv"] == pytest.approx(2 * count * 1e6)
    expected = ((24490 - 16318) * 2 * count / 1.5 - 1) * 100
    assert figures["gain_error_signed_pct"] == pytest.approx(expected)
    assert figures["gain_error_pct"] == pytest.approx(abs(expected))
    assert figures["gain_error_signed_pct"] > 0


@pytest.mark.parametrize("text", [
    TM.replace("code10 = 24490", ""),
    TM.replace("code10 = 24490", "code10 = nan"),
    TM.replace("code10 = 24490", "code10 = 24490.5"),
    TM.replace("code10 = 24490", "code10 = 99999"),
    TM + "code01 = 16319\n",
    "",
])
def test_tm_garbled_fails(text):
    with pytest.raises(CodeError):
        tm_figures(text)


def test_main_fails_without_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["tm"]) == 1
    assert main(["nothing"]) == 2


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(TM)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["tm"]) == 0
    out = capsys.readouterr().out
    assert "offset_uv = 183.8" in out
