from schematic import HV_MIN_LENGTH, mos, write

L = HV_MIN_LENGTH


def inv(name, a, y, wp, wn, l=L, note=""):
    return [mos("hvp", name + "P", y, a, "VDD", "VDD", wp, l, note=note),
            mos("hvn", name + "N", y, a, "VSS", "VSS", wn, l)]


def nand2(name, a, b, y, wp, wn, l=L, note=""):
    middle = name.lower() + "_mid"
    return [mos("hvp", name + "PA", y, a, "VDD", "VDD", wp, l, note=note),
            mos("hvp", name + "PB", y, b, "VDD", "VDD", wp, l),
            mos("hvn", name + "NA", y, a, middle, "VSS", wn, l),
            mos("hvn", name + "NB", middle, b, "VSS", "VSS", wn, l)]


def nor2(name, a, b, y, wp, wn, l=L, note=""):
    middle = name.lower() + "_mid"
    return [mos("hvp", name + "PA", middle, a, "VDD", "VDD", wp, l, note=note),
            mos("hvp", name + "PB", y, b, middle, "VDD", wp, l),
            mos("hvn", name + "NA", y, a, "VSS", "VSS", wn, l),
            mos("hvn", name + "NB", y, b, "VSS", "VSS", wn, l)]


# HVNAND2
PINS = [("VDD", "io"), ("VSS", "io"), ("A", "i"), ("B", "i"), ("Y", "o")]
DEVICES = nand2("M", "A", "B", "Y", "2u", "2u", note="drives the pmos gates of four reference gates")

if __name__ == "__main__":
    write(__file__, "hvnand2", PINS, DEVICES)
