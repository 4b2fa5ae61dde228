from collections import namedtuple
from pathlib import Path

XSCHEM = Path(__file__).resolve().parent.parent
ROOT = XSCHEM.parent

HEADER = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
PIN_SYMBOLS = {"i": "ipin.sym", "o": "opin.sym", "io": "iopin.sym"}
HV_MIN_LENGTH = "0.45u"

# PIN ENDS
NMOS_ENDS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS_ENDS = {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}
TWO_ENDS = {"P": (0, -30), "M": (0, 30)}

# DEVICE KINDS
# symbol and pin ends
KINDS = {
    "hvn": ("sg13g2_pr/sg13_hv_nmos.sym", NMOS_ENDS),
    "hvp": ("sg13g2_pr/sg13_hv_pmos.sym", PMOS_ENDS),
    "lvn": ("sg13g2_pr/sg13_lv_nmos.sym", NMOS_ENDS),
    "lvp": ("sg13g2_pr/sg13_lv_pmos.sym", PMOS_ENDS),
    "cap": ("sg13g2_pr/cap_cmim.sym", TWO_ENDS),
    "res": ("sg13g2_pr/rppd.sym", TWO_ENDS),
    "para": ("sg13g2_pr/cap_cpara.sym", TWO_ENDS),
}
MOS_MODELS = {"hvn": "sg13_hv_nmos", "hvp": "sg13_hv_pmos", "lvn": "sg13_lv_nmos", "lvp": "sg13_lv_pmos"}

# PLACEMENT
# devices go in rows of six, each with its note below it
Grid = namedtuple("Grid", "pitch_x pitch_y note_x note_y")
WIDE = Grid(320, 260, 40, 40)
NARROW = Grid(200, 220, -20, 50)
COLUMNS = 6

# Attributes are kept in the order of each symbol's template.
Device = namedtuple("Device", "kind name nets attributes note")


def mos(kind, name, d, g, s, b, w, l, m=1, note=""):
    attributes = {"l": l, "w": w, "ng": 1, "m": m, "model": MOS_MODELS[kind], "spiceprefix": "X"}
    return Device(kind, name, {"D": d, "G": g, "S": s, "B": b}, attributes, note)


def cap(name, top, bottom, side, note=""):
    attributes = {"model": "cap_cmim", "w": side, "l": side, "m": 1, "spiceprefix": "X"}
    return Device("cap", name, {"P": top, "M": bottom}, attributes, note)


def res(name, plus, minus, body, w, l, note=""):
    attributes = {"w": w, "l": l, "model": "rppd", "body": body, "spiceprefix": "X", "b": 0, "m": 1}
    return Device("res", name, {"P": plus, "M": minus}, attributes, note)


def para(name, plus, minus, value, note=""):
    attributes = {"model": "cparasitic", "C": value, "spiceprefix": "X"}
    return Device("para", name, {"P": plus, "M": minus}, attributes, note)


def write(script, cell, pins, devices, grid=WIDE):
    source = Path(script).resolve().relative_to(ROOT).as_posix()
    lines = list(HEADER)
    lines.append(f"T {{Drawn by {source} from its device list. Edit the list there, not this file.}}"
                 " -400 -520 0 0 0.3 0.3 {}")

    for index, (net, direction) in enumerate(pins):
        lines.append(f"C {{{PIN_SYMBOLS[direction]}}} -400 {-400 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    # Every pin end gets a lab_pin, so the drawing needs no wires.
    label = 0
    for index, device in enumerate(devices):
        symbol, ends = KINDS[device.kind]
        x = grid.pitch_x * (index % COLUMNS)
        y = grid.pitch_y * (index // COLUMNS)
        attributes = " ".join(f"{key}={value}" for key, value in {"name": device.name, **device.attributes}.items())
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, (dx, dy) in ends.items():
            label += 1
            flip = 0 if dx < 0 else 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={device.nets[pin]}}}")
        if device.note:
            lines.append(f"T {{{device.note}}} {x + grid.note_x} {y + grid.note_y} 0 0 0.2 0.2 {{}}")

    (XSCHEM / f"{cell}.sch").write_text("\n".join(lines) + "\n")
