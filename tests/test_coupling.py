import subprocess
import sys
from pathlib import Path

import pytest

from clista.coupling import NetlistError, figures, main, read_netlist, twin_of

ROOT = Path(__file__).resolve().parent.parent

BASE = """* int1, extracted by Magic
.subckt int1 VDD VSS P1 P2 V1P V1N TAP TAN
X0 bp TAP cap_cmim l=18.2u w=18.2u
X1 oop xota_bnc xota_fp VSS sg13_hv_nmos w=3.75u l=6u
X2 oon xota_bpc xota_xn VDD sg13_hv_pmos w=4u l=2u
X3 oop xota_bpc xota_xp VDD sg13_hv_pmos w=4u l=2u
Cw1 P1 bp {p1_bp}
Cw2 P1 bn {p1_bn}
Cw3 P2 bp 7.202e-17
Cw4 P2 bn 7.202e-17
Cw5 TAP bp 3.3f
Cw6 TAN bn 3.2f
Cw7 VSS bp 20.9e-15
Cw8 VSS bn 2.5e-14
Cw9 VCM bn 1e-15
Cw10 vga vgb 60f
Cw11 VSS vga 40f
Cw12 VSS vgb 40f
Cw13 oop xota_bpc 51f
Cw14 oon xota_bpc 2.6f
Cw15 oop xota_bnc 6f
Cw16 oon xota_bnc 6.5f
Cw17 oop xota_xp 1f
Cw18 oon xota_xn 1f
.ends
"""


def netlist(p1_bp="2.77e-16", p1_bn="8.6e-17"):
    return BASE.format(p1_bp=p1_bp, p1_bn=p1_bn)


def figure(text, name):
    return figures(read_netlist(text)[0])[name]


# KNOWN ANSWERS
def test_clock_difference_known_answer():
    difference, label, first, second = figure(netlist(), "clock_pair_diff_ff")
    assert difference == pytest.approx(0.191e-15)
    assert label == "P1 on BP/BN"
    assert (first, second) == (pytest.approx(0.277e-15), pytest.approx(0.086e-15))


def test_ground_adds_couplings_to_quiet_nets():
    difference, label, _, second = figure(netlist(), "ground_pair_diff_ff")
    assert label == "BP/BN"
    assert second == pytest.approx(26e-15)
    assert difference == pytest.approx(5.1e-15)


def test_bias_output_known_answer():
    difference, label, _, _ = figure(netlist(), "bias_output_diff_ff")
    assert difference == pytest.approx(48.4e-15)
    assert label == "XOTA_BPC from OOP/OON"


def test_bias_output_in_both_orders():
    swapped = netlist().replace("oop xota_bpc 51f", "oop xota_bpc 2f").replace("oon xota_bnc 6.5f", "oon xota_bnc 9f")
    difference, label, first, second = figure(swapped, "bias_output_diff_ff")
    assert label == "XOTA_BNC from OOP/OON" and second > first
    assert difference == pytest.approx(3e-15)


def test_folding_output_pairs_each_output_with_its_own_side():
    assert figure(netlist(), "folding_output_diff_ff")[0] == 0.0
    crossed = netlist().replace("oon xota_xn 1f", "oon xota_xp 1f")
    difference, label, _, _ = figure(crossed, "folding_output_diff_ff")
    assert difference == pytest.approx(1e-15)
    assert label == "OOP on XOTA_XP against OON on XOTA_XN"


# BOTH ORDERS
@pytest.mark.parametrize("p1_bp, p1_bn", [("0.277f", "0.086f"), ("0.086f", "0.277f")])
def test_worst_found_whichever_side_is_larger(p1_bp, p1_bn):
    difference, label, _, _ = figure(netlist(p1_bp, p1_bn), "clock_pair_diff_ff")
    assert difference == pytest.approx(0.191e-15)
    assert label == "P1 on BP/BN"


def test_ground_difference_in_both_orders():
    swapped = netlist().replace("VSS bp 20.9e-15", "VSS bp 26.9e-15")
    difference, _, first, second = figure(swapped, "ground_pair_diff_ff")
    assert first > second
    assert difference == pytest.approx(0.9e-15)


# TWINS
def test_twin_mapping():
    assert twin_of("TAP") == "TAN" and twin_of("TAN") == "TAP"
    assert twin_of("OIN") == "OIP"
    assert twin_of("XBAP_GATE") == "XBAN_GATE" and twin_of("XBBN_X") == "XBBP_X"
    assert twin_of("SELRB") is None and twin_of("P1B") is None


def test_twin_difference_pairs_net_on_bp_with_twin_on_bn():
    difference, label, first, second = figure(netlist(), "twin_pair_diff_ff")
    assert label == "TAP on BP against TAN on BN"
    assert (first, second) == (pytest.approx(3.3e-15), pytest.approx(3.2e-15))
    assert difference == pytest.approx(0.1e-15)


def test_twin_on_the_wrong_side_is_a_difference():
    crossed = netlist().replace("Cw6 TAN bn 3.2f", "Cw6 TAP bn 3.2f")
    assert figure(crossed, "twin_pair_diff_ff")[0] == pytest.approx(3.3e-15)


def test_unnamed_and_clock_nets_are_common():
    text = netlist().replace(".ends", "Cw20 net_1_61_90_95 vga 0.5f\n.ends")
    difference, label, _, _ = figure(text, "clock_pair_diff_ff")
    assert label == "NET_1_61_90_95 on VGA/VGB"
    assert difference == pytest.approx(0.5e-15)


# BAD INPUT
@pytest.mark.parametrize("text, message", [
    (netlist(p1_bp="0.2x7f"), "unreadable"),
    (netlist(p1_bp="-1f"), "negative"),
    (netlist().replace("Cw1 P1 bp 2.77e-16", "Cw1 P1 bp"), "short"),
    (netlist().replace("bn", "bq"), "absent from the netlist: BN"),
    ("* nothing\n", "no capacitors"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        read_netlist(text)


def test_command_exits_non_zero_on_missing_or_garbled_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice")]) != 0
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(netlist(p1_bn="zero"))
    assert main([str(garbled)]) != 0
    assert "unreadable" in capsys.readouterr().err


def test_command_prints_figures(tmp_path):
    path = tmp_path / "int1.spice"
    path.write_text(netlist())
    done = subprocess.run([sys.executable, "-m", "clista.coupling", str(path)], cwd=ROOT,
                          capture_output=True, text=True, check=True)
    assert "clock_pair_diff_ff = 0.1910" in done.stdout
    assert "# clock_pair_diff_ff set by P1 on BP/BN: 0.2770 against 0.0860 fF" in done.stdout


def test_only_int1_is_read():
    text = ".subckt other a b\nCw1 P1 bp 5f\n.ends\n" + netlist()
    assert figure(text, "clock_pair_diff_ff")[0] == pytest.approx(0.191e-15)
