from gates import inv, nand2, nor2
from schematic import cap, res, write

PINS = [("VDD", "io"), ("VSS", "io"), ("CK", "i"), ("P1", "o"), ("P1B", "o"), ("P1D", "o"), ("P1DB", "o"),
        ("P2", "o"), ("P2B", "o"), ("P2D", "o"), ("P2DB", "o"), ("STB", "o")]

WP_DRIVER, WN_DRIVER = "10u", "4u"
WP_PREDRIVER, WN_PREDRIVER = "3u", "1.2u"


def phase(number):
    first = number == "1"

    def first_only(text):
        return text if first else ""

    g, q, d = f"G{number}", f"Q{number}", f"D{number}"
    p = f"P{number}"
    return [
        # gap delay
        *inv(f"MG{number}A", g, g + "X", "0.45u", "0.45u", l="3u", note=first_only("non-overlap gap, 7 ns")),
        cap(f"CG{number}A", g + "X", "VSS", "4u"),
        *inv(f"MG{number}B", g + "X", g + "Y", "0.45u", "0.45u", l="3u"),
        cap(f"CG{number}B", g + "Y", "VSS", "4u"),
        *inv(f"MG{number}C", g + "Y", q + "B", "1u", "0.5u"),
        *inv(f"MG{number}D", q + "B", q, "2u", "1u"),

        # phase drivers
        *inv(f"MP{number}A", q, p + "B", WP_DRIVER, WN_DRIVER, note=first_only("0.5 pF of switch gates in about 0.5 ns")),
        *inv(f"MP{number}B", q, q + "C", WP_PREDRIVER, WN_PREDRIVER),
        *inv(f"MP{number}C", q + "C", p, WP_DRIVER, WN_DRIVER),

        # delayed phase
        *inv(f"MD{number}A", q, d + "X", "0.45u", "0.45u", l="2u", note=first_only("delayed phase, about 3 ns later")),
        cap(f"CD{number}A", d + "X", "VSS", "4u"),
        *inv(f"MD{number}B", d + "X", d + "Y", "1u", "0.5u"),
        *inv(f"MD{number}C", d + "Y", p + "DB", WP_DRIVER, WN_DRIVER),
        *inv(f"MD{number}D", d + "Y", d + "Z", WP_PREDRIVER, WN_PREDRIVER),
        *inv(f"MD{number}E", d + "Z", p + "D", WP_DRIVER, WN_DRIVER),
    ]


DEVICES = [
    # input buffer and strobe
    *inv("MI0", "CK", "CKB", "2u", "1u", note="clock input"),
    *inv("MI1", "CKB", "CKI", "2u", "1u"),
    *inv("MS0", "CKB", "STBB", "2u", "1u", note="strobe from the falling clock edge"),
    *inv("MS1", "STBB", "STB", "6u", "2.4u"),

    # strobe lead delay
    res("RD", "CKI", "RCD", "VSS", "0.5u", "125u", "with CD, sets the strobe lead near 50 ns"),
    cap("CD", "RCD", "VSS", "20u", "0.6 pF"),
    *inv("MD0", "RCD", "CKDB", "0.45u", "0.45u", l="2u", note="long channel limits crowbar current on the slow edge"),

    # Phase 1 is requested from the rising clock edge to the delayed falling edge.
    *nand2("MQ", "CKB", "CKDB", "REQ", "1u", "1u", note="REQ = CK or delayed CK"),
    *inv("MQB", "REQ", "REQB", "1u", "0.5u"),

    # non-overlap gates
    *nor2("MN1", "REQB", "P2D", "G1", "2u", "0.5u", note="phase 1 waits for P2D low"),
    *nor2("MN2", "REQ", "P1D", "G2", "2u", "0.5u", note="phase 2 waits for P1D low"),
    *phase("1"),
    *phase("2"),
]

if __name__ == "__main__":
    write(__file__, "clkgen", PINS, DEVICES)
