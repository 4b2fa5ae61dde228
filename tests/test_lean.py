import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lean", ROOT / "layout" / "lean.py")
lean = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lean)

MAGIC = """* int1, extracted by Magic
.subckt int1 VDD VSS BP OOP
X0 oop xota_bnc xota_fp VSS sg13_hv_nmos ad=0.7p pd=4u as=1.3p ps=8u w=3.75u l=6u pre_layout=0
X1 xota_fp xota_bnc oop VSS sg13_hv_nmos ad=1.3p pd=8u as=0.7p ps=4u w=3.75u l=6u pre_layout=0
X2 oop xota_bnc xota_fp VSS sg13_hv_nmos ad=0.7p pd=4u as=0.7p ps=4u w=3.75u l=6u pre_layout=0
X3 BP TAP cap_cmim l=18.2u w=18.2u
X4 BP TAP cap_cmim l=18.2u w=18.2u
X5 VSS VSS cap_cmim l=18.2u w=18.2u
Cw0 P1 BP 0.2e-15
Cw1 P1 P2 0.3e-15
Cw2 P1 P2 0.2e-15
Cw3 CKA CKB 0.4e-15
Cw6 xota_bpc CKA 0.15e-15
Cw7 xota_tail CKB 0.05e-15
Cw8 bn CKB 0.01e-15
Cw9 oop xota_xp 0.02e-15
Cw4 BP VSS 20e-15
Cw5 CKA 0 1e-15
.ends int1
"""


def run(text):
    return lean.lean(text.splitlines())


def test_fingers_merge_into_one_device():
    mos = [line for line in run(MAGIC) if line.startswith("XM")]
    assert len(mos) == 1
    words = dict(w.split("=") for w in mos[0].split() if "=" in w)
    assert words["m"] == "3" and words["w"] == "3.75u"
    # drain and source areas follow the terminal, whichever way each finger was written
    assert float(words["ad"]) + float(words["as"]) == pytest.approx((0.7 + 1.3 + 0.7 + 1.3 + 0.7 + 0.7) / 3 * 1e-12)


def test_units_stay_apart_and_dummies_go():
    caps = [line for line in run(MAGIC) if "cap_cmim" in line]
    assert len(caps) == 2


def capacitors(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("C"):
            found[(words[1], words[2])] = float(words[3])
    return found


def test_couplings_kept_or_lumped():
    caps = capacitors(run(MAGIC))
    assert caps[("BP", "P1")] == pytest.approx(0.2e-15)          # summing nodes: kept however small
    assert caps[("CKB", "bn")] == pytest.approx(0.01e-15)
    assert caps[("CKA", "xota_bpc")] == pytest.approx(0.15e-15)  # ota1 and its bias: kept from 0.1 fF
    assert ("CKB", "xota_tail") not in caps
    assert caps[("oop", "xota_xp")] == pytest.approx(0.02e-15)     # between two near nets: kept
    assert ("P1", "P2") not in caps and ("CKA", "CKB") not in caps

    # P1-P2 (0.5 fF in two pieces) and CKA-CKB (0.4 fF) go to ground on both of their nets
    assert caps[("P1", "VSS")] == pytest.approx(0.5e-15)
    assert caps[("P2", "VSS")] == pytest.approx(0.5e-15)
    assert caps[("CKA", "VSS")] == pytest.approx(1.4e-15)
    assert caps[("CKB", "VSS")] == pytest.approx(0.45e-15)
    assert caps[("xota_tail", "VSS")] == pytest.approx(0.05e-15)
    assert caps[("BP", "VSS")] == pytest.approx(20e-15)


def test_large_coupling_between_other_nets_is_kept():
    caps = capacitors(run(MAGIC.replace("Cw3 CKA CKB 0.4e-15", "Cw3 CKA CKB 2e-15")))
    assert caps[("CKA", "CKB")] == pytest.approx(2e-15)
    assert caps[("CKA", "VSS")] == pytest.approx(1e-15)


def test_kept_nets_whatever_their_case():
    caps = capacitors(run(MAGIC.replace("Cw0 P1 BP", "Cw0 P1 bp")))
    assert caps[("P1", "bp")] == pytest.approx(0.2e-15)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        run(MAGIC.replace("0.2e-15", "fast"))


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        run("Cw0 P1 BP 0.2e-15\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        lean.main(str(tmp_path / "absent.spice"), str(tmp_path / "out.spice"))
