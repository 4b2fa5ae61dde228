from gates import L, inv
from schematic import mos, write

# LVLUP
UP_PINS = [("VDD", "io"), ("VDDD", "io"), ("VSS", "io"), ("A", "i"), ("Y", "o"), ("YB", "o")]
UP_DEVICES = [
    mos("lvp", "M1", "AB", "A", "VDDD", "VDDD", "1u", "0.13u", note="input inverter on the core supply"),
    mos("lvn", "M2", "AB", "A", "VSS", "VSS", "0.5u", "0.13u"),
    mos("lvn", "M3", "XL", "A", "VSS", "VSS", "4u", "0.13u", note="thin-oxide pull-down, full VDDD drive"),
    mos("lvn", "M4", "XBL", "AB", "VSS", "VSS", "4u", "0.13u"),
    mos("hvn", "M5", "X", "VDDD", "XL", "VSS", "6u", L, note="cascode keeps XL below VDDD"),
    mos("hvn", "M6", "XB", "VDDD", "XBL", "VSS", "6u", L),
    mos("hvp", "M7", "X", "XB", "VDD", "VDD", "0.45u", "1.5u", note="weak so that 1.08 V wins at 3.6 V ss"),
    mos("hvp", "M8", "XB", "X", "VDD", "VDD", "0.45u", "1.5u"),
    *inv("M9", "X", "Y", "2u", "1u", note="output buffer"),
    *inv("M10", "XB", "YB", "2u", "1u"),
]

# LVLDN
DOWN_PINS = [("VDD", "io"), ("VDDD", "io"), ("VSS", "io"), ("A", "i"), ("Y", "o")]
DOWN_DEVICES = [
    mos("hvp", "M1", "AB", "A", "VDD", "VDD", "1u", L, note="threshold near VDD/2"),
    mos("hvn", "M2", "AB", "A", "VSS", "VSS", "0.5u", L),
    mos("hvp", "M3", "Y", "AB", "VDDD", "VDDD", "2u", L, note="thick oxide takes the VDD swing on the core supply"),
    mos("hvn", "M4", "Y", "AB", "VSS", "VSS", "0.6u", L),
]

if __name__ == "__main__":
    write(__file__, "lvlup", UP_PINS, UP_DEVICES)
    write(__file__, "lvldn", DOWN_PINS, DOWN_DEVICES)
