"""Coupling differences of the two halves of int1, from its extracted netlist."""

import argparse
import re
import sys

# NETS
# Names as Magic writes them for the flat int1 (x1/n becomes x1_n), in capitals.
PAIRS = [("BP", "BN"), ("VGA", "VGB")]
OUTPUTS = ("OOP", "OON")
TWINS = {
    "BP": "BN", "VGA": "VGB", "OIP": "OIN", "OOP": "OON", "V1P": "V1N",
    "TAP": "TAN", "TBP": "TBN", "VINP": "VINN", "VREFP": "VREFN",
    "XOTA_XP": "XOTA_XN", "XOTA_FP": "XOTA_FN", "XOTA_SPA": "XOTA_SNA", "XOTA_SPB": "XOTA_SNB",
}
TWIN_PREFIXES = {"XBAP_": "XBAN_", "XBBP_": "XBBN_"}
GROUNDS = {"VSS", "0", "GND"}
SUPPLIES = {"VDD", "VCM", "IB"}
SERVO = ["XOTA_BPC", "XOTA_BNC"]
BIAS = SERVO + ["XOTA_BN", "XOTA_GA", "XOTA_VR", "XOTA_FR", "XOTA_FS", "XOTA_XR", "XOTA_TA"]
FOLDING = ("XOTA_XP", "XOTA_XN")
REQUIRED = {"BP", "BN", "VGA", "VGB", "OOP", "OON", "XOTA_BPC", "XOTA_BNC", "XOTA_XP", "XOTA_XN", "VSS"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def name_of(net):
    return net.upper().replace("/", "_").replace(".", "_")


def farads(text):
    match = NUMBER.match(text.split("=", 1)[-1])
    if not match:
        raise NetlistError(f"unreadable capacitance {text!r}")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if value < 0:
        raise NetlistError(f"negative capacitance {text!r}")
    return value


# READING

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_netlist(text):
    """Capacitance between each two nets (farads) and every net named, inside .subckt int1 if there is one."""
    lines = logical_lines(text)
    if any(re.match(r"\s*\.subckt\s+int1\s", line, re.IGNORECASE) for line in lines):
        inside = False
        kept = []
        for line in lines:
            words = line.split()
            key = words[0].lower() if words else ""
            if key == ".subckt":
                inside = words[1].lower() == "int1"
                if inside:
                    kept.append(line)
            elif key.startswith(".ends"):
                inside = False
            elif inside:
                kept.append(line)
        lines = kept
    couplings = {}
    nets = set()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if words[0].lower() == ".subckt":
            nets.update(name_of(w) for w in words[2:])
        elif kind == "c":
            if len(words) < 4:
                raise NetlistError(f"short capacitor line: {line.strip()!r}")
            first, second = name_of(words[1]), name_of(words[2])
            value = farads(words[3])
            nets.update((first, second))
            if first != second:
                key = frozenset((first, second))
                couplings[key] = couplings.get(key, 0.0) + value
        elif kind in "xmrd":
            terminals = [w for w in words[1:] if "=" not in w]
            count = {"x": len(terminals) - 1, "m": 4}.get(kind, 2)
            nets.update(name_of(w) for w in terminals[:count])
    if not couplings:
        raise NetlistError("no capacitors in the netlist")
    missing = sorted(REQUIRED - nets)
    if missing:
        raise NetlistError(f"nets absent from the netlist: {', '.join(missing)}")
    return couplings, nets


# FIGURES

def between(couplings, first, second):
    return couplings.get(frozenset((first, second)), 0.0)


def twin_of(net):
    for first, second in TWINS.items():
        if net == first:
            return second
        if net == second:
            return first
    for first, second in TWIN_PREFIXES.items():
        if net.startswith(first):
            return second + net[len(first):]
        if net.startswith(second):
            return first + net[len(second):]
    return None


def quiet(net):
    return net in GROUNDS or net in SUPPLIES or net in BIAS


def neighbours(couplings, net):
    return {other for key in couplings if net in key for other in key if other != net}


def ground(couplings, net):
    """Capacitance to VSS and to every net that holds still (supplies, VCM, ota1's bias)."""
    return sum(between(couplings, net, other) for other in neighbours(couplings, net) if quiet(other))


def worst(cases):
    """The case with the largest difference, as (difference, label, first, second)."""
    best = (0.0, "nothing", 0.0, 0.0)
    for label, first, second in cases:
        if abs(first - second) > best[0]:
            best = (abs(first - second), label, first, second)
    return best


def clock_cases(couplings):
    for first, second in PAIRS:
        for net in sorted(neighbours(couplings, first) | neighbours(couplings, second)):
            if quiet(net) or twin_of(net) is not None:
                continue
            yield (f"{net} on {first}/{second}", between(couplings, net, first), between(couplings, net, second))


def twin_cases(couplings):
    for first, second in PAIRS:
        for net in sorted(neighbours(couplings, first) | neighbours(couplings, second)):
            twin = twin_of(net)
            if twin is None or net in (first, second):
                continue
            yield (f"{net} on {first} against {twin} on {second}",
                   between(couplings, net, first), between(couplings, twin, second))


def ground_cases(couplings):
    for first, second in PAIRS:
        yield (f"{first}/{second}", ground(couplings, first), ground(couplings, second))


def bias_cases(couplings):
    high, low = OUTPUTS
    for net in SERVO:
        yield (f"{net} from {high}/{low}", between(couplings, high, net), between(couplings, low, net))


def folding_cases(couplings):
    high, low = OUTPUTS
    near, far = FOLDING   # XP is on the side of OOP, XN on that of OON
    for first, second in ((near, far), (far, near)):
        yield (f"{high} on {first} against {low} on {second}",
               between(couplings, high, first), between(couplings, low, second))


def figures(couplings):
    """Each figure in fF, with the case that set it."""
    return {
        "clock_pair_diff_ff": worst(clock_cases(couplings)),
        "twin_pair_diff_ff": worst(twin_cases(couplings)),
        "ground_pair_diff_ff": worst(ground_cases(couplings)),
        "bias_output_diff_ff": worst(bias_cases(couplings)),
        "folding_output_diff_ff": worst(folding_cases(couplings)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Coupling differences of the halves of int1 from its extraction")
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            couplings, _ = read_netlist(handle.read())
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, (difference, label, first, second) in figures(couplings).items():
        print(f"# {name} set by {label}: {first * 1e15:.4f} against {second * 1e15:.4f} fF")
        print(f"{name} = {difference * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
