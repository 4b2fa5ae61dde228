from gates import L, inv, nand2
from schematic import cap, mos, write

PINS = [("VDD", "io"), ("VSS", "io"), ("UAP", "i"), ("UBP", "i"), ("UAN", "i"), ("UBN", "i"),
        ("V1P", "i"), ("V1N", "i"), ("V2P", "i"), ("V2N", "i"), ("VCM", "i"),
        ("P1", "i"), ("P1B", "i"), ("P2", "i"), ("P2B", "i"), ("STB", "i"), ("Y", "o"), ("YB", "o")]

UNIT = "5.72u"   # 50 fF
BIG = "16.28u"   # 400 fF
TOP_PLATES = {"UAP": "TAP", "UBP": "TBP", "V1P": "T1P", "V2P": "T2P",
              "UAN": "TAN", "UBN": "TBN", "V1N": "T1N", "V2N": "T2N"}


def quant():
    # summer capacitors
    devices = [
        cap("CAP", "TAP", "SP", UNIT, "Cu half A, 50 fF"),
        cap("CBP", "TBP", "SP", UNIT, "Cu half B, 50 fF"),
        cap("C1P", "T1P", "SP", BIG, "C1, 400 fF"),
        cap("C2P", "T2P", "SP", BIG, "C2, 400 fF"),
        cap("CAN", "TAN", "SN", UNIT),
        cap("CBN", "TBN", "SN", UNIT),
        cap("C1N", "T1N", "SN", BIG),
        cap("C2N", "T2N", "SN", BIG),
    ]

    # tracking gates and phase-2 reset
    for index, (source, plate) in enumerate(TOP_PLATES.items()):
        first = index == 0
        devices += [
            mos("hvn", f"MT{index}N", plate, "P1", source, "VSS", "1u", L,
                note="tracks 0.75 to 2.25 V in phase 1" if first else ""),
            mos("hvp", f"MT{index}P", plate, "P1B", source, "VDD", "2u", L),
            mos("hvn", f"MR{index}", plate, "P2", "VCM", "VSS", "0.5u", L, note="top plate to VCM" if first else ""),
        ]
    devices += [
        mos("hvn", "MBP", "SP", "P2", "VCM", "VSS", "0.5u", L, note="small: its charge lands on the summing node"),
        mos("hvn", "MBN", "SN", "P2", "VCM", "VSS", "0.5u", L),
    ]

    # strongarm
    devices += [
        mos("hvn", "MIP", "DP", "SP", "TAIL", "VSS", "4u", "0.5u", note="input pair, 5 mV sigma per device"),
        mos("hvn", "MIN", "DN", "SN", "TAIL", "VSS", "4u", "0.5u"),
        mos("hvn", "MTL", "TAIL", "STB", "VSS", "VSS", "4u", L, note="tail, on while STB is high"),
        mos("hvn", "MXP", "ON", "OP", "DP", "VSS", "2u", L, note="regenerative pair"),
        mos("hvn", "MXN", "OP", "ON", "DN", "VSS", "2u", L),
        mos("hvp", "MYP", "ON", "OP", "VDD", "VDD", "2u", L),
        mos("hvp", "MYN", "OP", "ON", "VDD", "VDD", "2u", L),
        mos("hvp", "MPA", "ON", "STB", "VDD", "VDD", "1u", L, note="precharge while STB is low"),
        mos("hvp", "MPB", "OP", "STB", "VDD", "VDD", "1u", L),
        mos("hvp", "MPC", "DP", "STB", "VDD", "VDD", "1u", L),
        mos("hvp", "MPD", "DN", "STB", "VDD", "VDD", "1u", L),
    ]

    # Two inverters per side keep the latch state off the regeneration nodes.
    devices += inv("MBA", "ON", "ONB", "1u", "0.5u", note="equal loads on OP and ON")
    devices += inv("MBB", "OP", "OPB", "1u", "0.5u")
    devices += inv("MBC", "ONB", "SETN", "1u", "0.5u")
    devices += inv("MBD", "OPB", "RESETN", "1u", "0.5u")

    # nand latch, active-low set and reset
    devices += nand2("MLY", "SETN", "YB", "Y", "2u", "2u", note="latch holds y through phase 2")
    devices += nand2("MLB", "RESETN", "Y", "YB", "2u", "2u")
    return devices


if __name__ == "__main__":
    write(__file__, "quant", PINS, quant())
