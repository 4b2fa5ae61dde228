"""Figures of the converter benches, from the values that ngspice printed."""

import math
import re

from .codes import VREF, CodeError, code_error_lsb, gain_error, offset, weight_sum, worst

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s.*)?$")
DOUT_BITS = 19


def read_values(text, names):
    """The number printed as 'name = number' for each of names, exactly once each."""
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = wanted[match.group(1).lower()]
        if name in found:
            raise CodeError(f"{name} printed twice")
        found[name] = match.group(2)
    missing = [name for name in names if name not in found]
    if missing:
        raise CodeError(f"not printed: {', '.join(missing)}")
    return {name: number(name, found[name]) for name in names}


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise CodeError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise CodeError(f"{name} is not a finite number: {text!r}")
    return value


def code_from_bits(volts, vddd):
    """The code on DOUT[18:0], given the voltage of each bit from DOUT0 up."""
    if len(volts) != DOUT_BITS:
        raise CodeError(f"{len(volts)} DOUT bits, not {DOUT_BITS}")
    return bits_value(volts, vddd, "DOUT")


def bits_value(volts, vddd, bus):
    """An unsigned number from logic levels, least significant bit first."""
    value = 0
    for bit, volt in enumerate(volts):
        if volt > 0.9 * vddd:
            value += 1 << bit
        elif volt >= 0.1 * vddd:
            raise CodeError(f"{bus}{bit} is at {volt:.3g} V, neither level at VDDD = {vddd:g} V")
    return value


def checked_code(code, n):
    full = weight_sum(n)
    if not 0 <= code <= full:
        raise CodeError(f"code {code} is outside 0 to {full} at N = {n}")
    return code


def tm_figures(code01, code10, n, vref=VREF):
    """Offset and gain error from the two test-mode codes."""
    vos = offset(code01, n, vref)
    gain = gain_error(code01, code10, n, vref)
    return {
        "offset_uv": abs(vos) * 1e6,
        "offset_signed_uv": vos * 1e6,
        "gain_error_pct": abs(gain) * 100,
        "gain_error_signed_pct": gain * 100,
    }


def conv_figures(code_pos, code_neg, vin_pos, vin_neg, n, vref=VREF):
    """Code error of the two conversions, in LSB."""
    pos = code_error_lsb(code_pos, vin_pos, n, vref)
    neg = code_error_lsb(code_neg, vin_neg, n, vref)
    signed = worst([pos, neg])
    return {
        "code_error_lsb": abs(signed),
        "code_error_signed_lsb": signed,
        "code_error_pos_signed_lsb": pos,
        "code_error_neg_signed_lsb": neg,
    }


def rank(offsets, seeds):
    """(seed, offset) pairs by the magnitude of the offset, largest first, each of seeds once."""
    seeds = list(seeds)
    if not seeds:
        raise CodeError("no seeds to rank")
    given = {}
    for seed, value in offsets:
        if seed not in seeds:
            raise CodeError(f"seed {seed!r} was not ranked")
        if seed in given:
            raise CodeError(f"seed {seed} has two offsets")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CodeError(f"seed {seed} has no offset: {value!r}")
        given[seed] = value
    missing = [seed for seed in seeds if seed not in given]
    if missing:
        raise CodeError(f"no offset for seed {', '.join(map(str, missing))}")
    return sorted(given.items(), key=lambda pair: (-abs(pair[1]), pair[0]))


# POWER-UP
def cycle_samples(text, name, cycles):
    """The values printed as NAME_c01 to NAME_cNN, one a cycle, in cycle order."""
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise CodeError(f"samples are taken over a whole number of cycles, not {cycles!r}")
    names = [f"{name}_c{cycle:02d}" for cycle in range(1, cycles + 1)]
    values = read_values(text, names)
    return [values[each] for each in names]


def settling_cycle(samples, band, settled_band, settled_cycles):
    """The last cycle, counted from 1, whose sample lies more than band from the last sample, or 0.

    The last settled_cycles samples must lie within settled_band of the last one, since the
    last sample only stands for the final value when the run has settled by then.
    """
    if not 0 < settled_band <= band:
        raise CodeError(f"the settled band {settled_band!r} must be positive and within the band {band!r}")
    if not 1 <= settled_cycles < len(samples):
        raise CodeError(f"{len(samples)} samples cannot show {settled_cycles} settled cycles and a settling")
    final = samples[-1]
    tail = [abs(value - final) for value in samples[-settled_cycles:]]
    if max(tail) > settled_band:
        raise CodeError(f"still moving {max(tail) * 1e3:.3g} mV in the last {settled_cycles} cycles, "
                        f"more than {settled_band * 1e3:.3g} mV")
    outside = [cycle for cycle, value in enumerate(samples, 1) if abs(value - final) > band]
    return outside[-1] if outside else 0


def startup_count(settling):
    """The next power of two above twice the settling, in cycles."""
    if isinstance(settling, bool) or not isinstance(settling, int) or settling < 0:
        raise CodeError(f"a settling is a whole number of cycles, not {settling!r}")
    count = 1
    while count <= 2 * settling:
        count *= 2
    return count


def print_figures(figures):
    """Each figure as name = value, counts as whole numbers."""
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
