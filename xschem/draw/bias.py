from schematic import NARROW, mos, para, res, write

PINS = [("VDD", "io"), ("VSS", "io"), ("IB1", "o"), ("IB2", "o")]

WP, LP = "8u", "4u"   # mirror pmos
WN, LN = "4u", "4u"   # mirror and output nmos
K = 4

DEVICES = [
    # beta multiplier
    mos("hvp", "MP1", "NB", "PB", "VDD", "VDD", WP, LP, 1, "long mirror, IB flat once VDD is above 2 V"),
    mos("hvp", "MP2", "PB", "PB", "VDD", "VDD", WP, LP, 1),
    mos("hvn", "MN1", "NB", "NB", "VSS", "VSS", WN, LN, 2, "unit diode"),
    mos("hvn", "MN2", "PB", "NB", "RS", "VSS", WN, LN, 2 * K, f"K = {K}"),
    res("R1", "RS", "VSS", "VSS", "0.5u", "70u", "sets gm of MN1 to about 1/R"),

    # start-up
    mos("hvp", "MS1", "ST", "VSS", "VDD", "VDD", "0.5u", "30u", 1, "weak pull-up, about 1 uA"),
    mos("hvn", "MS2", "PB", "ST", "NB", "VSS", "1u", "1u", 1, "kicks both rails when ST is high"),
    mos("hvn", "MS3", "ST", "NB", "VSS", "VSS", WN, LN, 4, "pulls ST low once alive"),

    # outputs
    mos("hvn", "MO1", "IB1", "NB", "VSS", "VSS", WN, LN, 2, "IB1 sink for ota1, 2.5 uA at tt"),
    mos("hvn", "MO2", "IB2", "NB", "VSS", "VSS", WN, LN, 1, "IB2 sink for ota2, 1.25 uA at tt"),
    para("C1", "NB", "VSS", "5f", "wiring"),
    para("C2", "PB", "VSS", "5f"),
]

if __name__ == "__main__":
    write(__file__, "bias", PINS, DEVICES, NARROW)
