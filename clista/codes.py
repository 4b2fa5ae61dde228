"""Conversion of Clista codes to volts, and the figures taken from them."""

VREF = 1.5


class CodeError(ValueError):
    """A code or setting that cannot be converted."""


def weight_sum(n):
    """C(N,2), the full-scale code at N cycles."""
    if not isinstance(n, int) or isinstance(n, bool) or n < 4:
        raise CodeError(f"cycle count must be an integer of at least 4, got {n!r}")
    return n * (n - 1) // 2


def lsb_volts(n, vref=VREF):
    """One LSB, 16 Vref / N^2 (365 uV at N = 256)."""
    weight_sum(n)
    return 16.0 * vref / (n * n)


def to_volts(code, n, vref=VREF):
    """Differential input voltage that a code stands for, u = 2 D / C(N,2) - 1."""
    full = weight_sum(n)
    if not isinstance(code, int) or isinstance(code, bool):
        raise CodeError(f"code must be an integer, got {code!r}")
    if code < 0 or code > full:
        raise CodeError(f"code {code} is outside 0 to {full} at N = {n}")
    return (2.0 * code / full - 1.0) * vref


def offset(code01, n, vref=VREF):
    """Offset in volts from the TM=01 code."""
    return to_volts(code01, n, vref)


def gain_error(code01, code10, n, vref=VREF):
    """Gain error as a fraction, (V10 - V01) / (Vref / 2) - 1."""
    return (to_volts(code10, n, vref) - to_volts(code01, n, vref)) / (vref / 2.0) - 1.0


def code_error_lsb(code, vin, n, vref=VREF):
    """Signed error of one conversion against its input, in LSB."""
    return (to_volts(code, n, vref) - vin) / lsb_volts(n, vref)


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise CodeError("no values to choose from")
    return max(values, key=abs)
