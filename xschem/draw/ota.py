from schematic import HV_MIN_LENGTH, NARROW, cap, mos, para, write

PINS = [("VDD", "io"), ("VSS", "io"), ("INP", "i"), ("INN", "i"), ("OUTP", "o"), ("OUTN", "o"),
        ("VCM", "i"), ("IB", "i"), ("P1", "i"), ("P1B", "i"), ("P2", "i"), ("P2B", "i")]


def transmission_gate(name, a, b, gn, gp, wn, wp, note=""):
    return [mos("hvn", name + "N", a, gn, b, "VSS", wn, HV_MIN_LENGTH, note=note),
            mos("hvp", name + "P", a, gp, b, "VDD", wp, HV_MIN_LENGTH)]


def ota(p):
    unit = p["unit"]
    tail = 2 * p["mt"]
    sink = p["mt"] - p["mcm"]
    devices = [
        # bias from IB
        mos("hvp", "MB0", "IB", "IB", "VDD", "VDD", p["wpu"], p["lpu"], 2, f"IB diode, {2 * unit:g} uA at tt"),
        mos("hvp", "MB1", "BN", "IB", "VDD", "VDD", p["wpu"], p["lpu"], 2, f"feeds BN diode, {2 * unit:g} uA"),
        mos("hvn", "MB2", "BN", "BN", "VSS", "VSS", p["wnu"], p["lnu"], 2, "sink and tail reference"),
        mos("hvp", "MB3", "BNC", "IB", "VDD", "VDD", p["wpu"], p["lpu"], 1, f"{unit:g} uA"),
        mos("hvn", "MB4", "BNC", "BNC", "VSS", "VSS", p["wbnc"], p["lbnc"], 1,
            "long diode: sink Vds 0.36 V at ss_cold for the 0.75 V output"),
        mos("hvn", "MB5", "BPC", "BN", "VSS", "VSS", p["wnu"], p["lnu"], 1, f"{unit:g} uA"),
        mos("hvp", "MB6", "BPC", "BPC", "VDD", "VDD", p["wbpc"], p["lbpc"], 1,
            "long diode: source Vds 0.36 V at ss_cold for the 2.25 V output"),

        # input pair and tail
        mos("hvn", "MT", "TAIL", "BN", "VSS", "VSS", p["wnu"], p["lnu"], tail,
            f"tail {tail * unit:g} uA, slew current is half of it"),
        mos("hvn", "MI1", "XN", "INP", "TAIL", "VSS", p["win"], p["lin"], 1,
            "NMOS pair, input CM 1.5 V leaves the tail 0.45 V at ss_cold"),
        mos("hvn", "MI2", "XP", "INN", "TAIL", "VSS", p["win"], p["lin"], 1, "input"),

        # top sources and folding cascodes
        mos("hvp", "MP1", "XN", "IB", "VDD", "VDD", p["wpu"], p["lpu"], tail,
            "tail/2 plus output branch, low Vdsat for the swing"),
        mos("hvp", "MP2", "XP", "IB", "VDD", "VDD", p["wpu"], p["lpu"], tail),
        mos("hvp", "MC3", "OUTN", "BPC", "XN", "VDD", p["wpc"], p["lpc"], 1, "folding cascode"),
        mos("hvp", "MC4", "OUTP", "BPC", "XP", "VDD", p["wpc"], p["lpc"], 1),

        # bottom cascodes and sinks
        mos("hvn", "MC1", "OUTN", "BNC", "FN", "VSS", p["wnc"], p["lnc"], 1, "long cascode for 80 dB at ff_hot"),
        mos("hvn", "MC2", "OUTP", "BNC", "FP", "VSS", p["wnc"], p["lnc"], 1),
        mos("hvn", "MN1", "FN", "BN", "VSS", "VSS", p["wnu"], p["lnu"], sink, "fixed share of sink"),
        mos("hvn", "MN2", "FP", "BN", "VSS", "VSS", p["wnu"], p["lnu"], sink),
        mos("hvn", "MN3", "FN", "CMC", "VSS", "VSS", p["wnu"], p["lnu"], p["mcm"],
            "CMFB share of sink, kept small for the CMC gate load"),
        mos("hvn", "MN4", "FP", "CMC", "VSS", "VSS", p["wnu"], p["lnu"], p["mcm"]),

        # switched-capacitor CMFB
        cap("C1", "OUTP", "CMC", p["ccm"], "CMFB sense"),
        cap("C2", "OUTN", "CMC", p["ccm"]),
        cap("C3", "SPA", "SPB", p["ccm"], "CMFB refresh"),
        cap("C4", "SNA", "SNB", p["ccm"]),
    ]

    switches = [
        ("MS1", "SPA", "OUTP", "P2", "P2B", "refresh caps on outputs in phase 2"),
        ("MS2", "SNA", "OUTN", "P2", "P2B", ""),
        ("MS3", "SPB", "CMC", "P2", "P2B", ""),
        ("MS4", "SNB", "CMC", "P2", "P2B", ""),
        ("MS5", "SPA", "VCM", "P1", "P1B", "recharged to VCM and BN in phase 1"),
        ("MS6", "SNA", "VCM", "P1", "P1B", ""),
        ("MS7", "SPB", "BN", "P1", "P1B", ""),
        ("MS8", "SNB", "BN", "P1", "P1B", ""),
    ]
    for name, a, b, gn, gp, note in switches:
        devices += transmission_gate(name, a, b, gn, gp, p["wsn"], p["wsp"], note)

    # wire loads
    devices += [
        para("C5", "XP", "VSS", "5f", "folding node wiring"),
        para("C6", "XN", "VSS", "5f"),
        para("C7", "CMC", "VSS", "5f"),
    ]
    return devices


OTA1 = dict(unit=1.25, wpu="2u", lpu="1u", wnu="2u", lnu="2u", mt=17, mcm=8,
            win="8u", lin="2u", wpc="30u", lpc="1u", wnc="60u", lnc="4u",
            wbnc="0.5u", lbnc="10u", wbpc="1u", lbpc="9u", ccm="8u", wsn="0.5u", wsp="0.5u")
OTA2 = dict(OTA1, unit=0.625, mt=12, mcm=6, wpu="1u", wnu="1u", win="3u", wpc="11u", wnc="21u",
            lbnc="20u", lbpc="18u", ccm="5u")

if __name__ == "__main__":
    # ota1 keeps the narrow grid because the planted cascode fault is a patch against its lines.
    write(__file__, "ota1", PINS, ota(OTA1), NARROW)
    write(__file__, "ota2", PINS, ota(OTA2), NARROW)
