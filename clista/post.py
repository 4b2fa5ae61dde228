"""Figures of the converter benches, from the codes that a deck printed."""

import os
import re
import sys

from .codes import CodeError, code_error_lsb, gain_error, offset, worst

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_values(text, names):
    """The values printed as 'name = value' for each of names, once each."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            name, value = match.groups()
            if name in found and found[name] != value:
                raise CodeError(f"{name} printed twice with different values")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CodeError(f"not printed: {', '.join(missing)}")
    return found


def as_int(values, name):
    text = values[name]
    try:
        number = float(text)
    except ValueError:
        raise CodeError(f"{name} is not a number: {text!r}") from None
    if number != number or number in (float("inf"), float("-inf")) or number != int(number):
        raise CodeError(f"{name} is not a whole code: {text!r}")
    return int(number)


def as_float(values, name):
    try:
        return float(values[name])
    except ValueError:
        raise CodeError(f"{name} is not a number: {values[name]!r}") from None


def conv_figures(text):
    """Code error at the two inputs of the conv bench, in LSB."""
    values = read_values(text, ["osr_n", "vref_v", "vin_pos_v", "code_pos", "vin_neg_v", "code_neg"])
    n = as_int(values, "osr_n")
    vref = as_float(values, "vref_v")
    pos = code_error_lsb(as_int(values, "code_pos"), as_float(values, "vin_pos_v"), n, vref)
    neg = code_error_lsb(as_int(values, "code_neg"), as_float(values, "vin_neg_v"), n, vref)
    signed = worst([pos, neg])
    return {
        "code_error_pos_signed_lsb": pos,
        "code_error_neg_signed_lsb": neg,
        "code_error_signed_lsb": signed,
        "code_error_lsb": abs(signed),
    }


def tm_figures(text):
    """Offset and gain error of the tm bench."""
    values = read_values(text, ["osr_n", "vref_v", "code01", "code10"])
    n = as_int(values, "osr_n")
    vref = as_float(values, "vref_v")
    code01 = as_int(values, "code01")
    code10 = as_int(values, "code10")
    vos = offset(code01, n, vref)
    gain = gain_error(code01, code10, n, vref)
    return {
        "offset_signed_uv": vos * 1e6,
        "offset_uv": abs(vos) * 1e6,
        "gain_error_signed_pct": gain * 100,
        "gain_error_pct": abs(gain) * 100,
    }


BENCHES = {"conv": conv_figures, "tm": tm_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m clista.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
        figures = BENCHES[argv[0]](text)
    except (OSError, CodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
