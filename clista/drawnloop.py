"""ota1's loop gain in phase 2 inside the extracted int1, opened at the gates of its input pair."""

import argparse
import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

from .codes import CodeError
from .converter import SimulationError, Template, environment
from .post import print_figures, read_values

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
BIAS = ROOT / "build" / "netlist" / "bias.spice"

# BREAK
# Device names of an extraction are not stable, so the pair is found by its nets and model.
BREAK_NETS = ("oip", "oin")
PAIR_MODEL = "sg13_hv_nmos"
PAIR_TAIL = "xota_tail"
GATE_SUFFIX = "_gate"

# OPERATING POINT
VCM = 1.5
VOCM_TOLERANCE = 0.1
IDD_MIN_UA = 40.0

FATAL = re.compile(r"(?im)^\s*(?:error\b.*|.*simulation\(s\) aborted.*|.*singular matrix.*|.*no convergence.*)$")


# NETLIST
def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines, last = [], None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if last is None:
                raise CodeError(f"line {number} continues nothing")
            lines[last] += " " + line[1:].strip()
            continue
        if line.strip() and not line.lstrip().startswith("*"):
            last = len(lines)
        lines.append(line)
    return lines


def break_loop(text, nets=BREAK_NETS, model=PAIR_MODEL, tail=PAIR_TAIL, suffix=GATE_SUFFIX):
    """The netlist with the pair gates on each of nets moved to net + suffix, and the count of moved devices per net."""
    nets = [net.lower() for net in nets]
    tail, model = tail.lower(), model.lower()
    lines = logical_lines(text)

    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().split()[:1] == [".ends"]]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise CodeError(f"the netlist holds {len(starts)} .subckt and {len(ends)} .ends lines, not one subcircuit")

    words = {word.lower() for line in lines for word in re.split(r"[\s=()]+", line) if word}
    taken = [net + suffix for net in nets if net + suffix in words]
    if taken:
        raise CodeError(f"the netlist already holds a net {taken[0]}")

    counts = dict.fromkeys(nets, 0)
    for index in range(starts[0] + 1, ends[0]):
        tokens = lines[index].split()
        if not tokens or tokens[0][0] in "*.$" or tokens[0][0].lower() not in "xm":
            continue
        positional = [token for token in tokens[1:] if "=" not in token]
        if not positional or positional[-1].lower() != model:
            continue
        if len(positional) != 5:
            raise CodeError(f"{tokens[0]} ({model}) has {len(positional) - 1} terminals, not 4: {lines[index]!r}")
        drain, gate, source, _ = (node.lower() for node in positional[:4])
        if gate in counts and tail in (drain, source):
            counts[gate] += 1
            tokens[2] = gate + suffix
            lines[index] = " ".join(tokens)

    missing = [net for net, count in counts.items() if count == 0]
    if missing:
        raise CodeError(f"no {model} has its gate on {missing[0]} and its channel on {tail}")
    return "\n".join(lines) + "\n", counts


# LOOP GAIN
def read_response(path):
    """Frequencies and complex values from an ngspice wrdata file of one complex vector."""
    try:
        rows = Path(path).read_text().split("\n")
    except OSError as error:
        raise SimulationError(f"no response file {path}: {error.strerror}") from None
    freqs, values = [], []
    for number, row in enumerate(rows, 1):
        fields = row.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise SimulationError(f"{path} line {number} has {len(fields)} columns, not 3")
        try:
            freq, real, imag = (float(field) for field in fields)
        except ValueError:
            raise SimulationError(f"{path} line {number} is not numeric: {row!r}") from None
        freqs.append(freq)
        values.append(complex(real, imag))
    return freqs, values


def loop_margin(freqs, values):
    """Phase margin (deg in [-180, 180), the lowest at any unity crossing), unity-gain frequency (Hz) and DC loop gain (dB)."""
    if len(freqs) != len(values) or len(freqs) < 2:
        raise CodeError(f"a loop response needs at least two points, not {len(freqs)} frequencies and {len(values)} values")
    for low, high in zip(freqs, freqs[1:]):
        if not 0 < low < high:
            raise CodeError("the frequencies of a loop response must rise from above 0 Hz")
    if not all(math.isfinite(value.real) and math.isfinite(value.imag) and value != 0 for value in values):
        raise CodeError("a loop response holds a zero or a value that is not finite")

    gain = [20 * math.log10(abs(value)) for value in values]
    phase = [math.degrees(cmath.phase(values[0]))]
    for previous, value in zip(values, values[1:]):
        phase.append(phase[-1] + math.degrees(cmath.phase(value / previous)))
    if gain[0] <= 0:
        raise CodeError(f"the loop gain is {gain[0]:.3g} dB at {freqs[0]:g} Hz, below unity")

    crossings = []
    for index in range(len(freqs) - 1):
        if (gain[index] > 0) == (gain[index + 1] > 0):
            continue
        share = gain[index] / (gain[index] - gain[index + 1])
        logf = math.log10(freqs[index]) + share * (math.log10(freqs[index + 1]) - math.log10(freqs[index]))
        margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((10 ** logf, (margin + 180) % 360 - 180))
    if not crossings:
        raise CodeError(f"the loop gain stays above unity up to {freqs[-1]:g} Hz")
    return {
        "pm_deg": min(margin for _, margin in crossings),
        "ugf_hz": crossings[0][0],
        "dc_gain_db": gain[0],
        "crossings": len(crossings),
    }


def double_injection(voltage, current):
    """Return ratio from the voltage-injection ratio and the share of a unit injected current that enters the driving side."""
    if len(voltage) != len(current):
        raise CodeError(f"{len(voltage)} voltage-injection points against {len(current)} current-injection points")
    ratios = []
    for tv, iy in zip(voltage, current):
        if iy == 1:
            raise CodeError("the whole injected current enters the driving side, so the gates draw none")
        ti = iy / (1 - iy)
        if tv + ti + 2 == 0:
            raise CodeError("the voltage and current injection ratios cancel")
        ratios.append((tv * ti - 1) / (tv + ti + 2))
    return ratios


# RUN
def check_log(text, returncode, log):
    fatal = [match.group(0).strip() for match in FATAL.finditer(text)]
    if returncode != 0 or fatal:
        raise SimulationError(f"ngspice failed in {log}: {fatal[0] if fatal else f'exit code {returncode}'}")
    if not re.search(r"(?m)^loop_done = 1\s*$", text):
        raise SimulationError(f"ngspice stopped before the end of the analyses in {log}")


def int1_loop(header, netlist, folder, bias=BIAS):
    broken, counts = break_loop(netlist.read_text())
    if not bias.is_file():
        raise CodeError(f"{bias} is missing; make netlists writes it")
    copy = folder / "int1_broken.spice"
    copy.write_text(broken)

    gates = [f"xint1.{net}{GATE_SUFFIX}" for net in BREAK_NETS]
    fields = {"header": header, "netlist": copy, "bias": bias, "gate_p": gates[0], "gate_n": gates[1]}
    deck = folder / "int1_loop.sp"
    deck.write_text(Template((BENCHES / "int1_loop.sp").read_text()).substitute(fields))
    log = folder / "int1_loop.log"
    with open(log, "w") as handle:
        process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    check_log(text, process.returncode, log)

    values = read_values(text, ["vocm", "vsum", "idd_ua"])
    if abs(values["vocm"] - VCM) > VOCM_TOLERANCE:
        raise SimulationError(f"output common mode {values['vocm']:.4g} V at the operating point, in {log}")
    if values["idd_ua"] < IDD_MIN_UA:
        raise SimulationError(f"supply current {values['idd_ua']:.4g} uA at the operating point, the bias is not alive, in {log}")

    freqs, tv = read_response(folder / "loop_voltage.txt")
    current_freqs, iy = read_response(folder / "gate_current.txt")
    if current_freqs != freqs:
        raise SimulationError(f"the two injections of {log} swept different frequencies")
    differential = loop_margin(freqs, double_injection(tv, iy))
    voltage = loop_margin(freqs, tv)
    common = loop_margin(*read_response(folder / "loop_cm.txt"))
    _, gain = read_response(folder / "ota_gain.txt")
    if not gain or gain[0] == 0:
        raise SimulationError(f"no OTA gain in {folder / 'ota_gain.txt'}")
    return {
        "pm_deg": differential["pm_deg"],
        "ugf_mhz": differential["ugf_hz"] / 1e6,
        "dc_loop_gain_db": differential["dc_gain_db"],
        "dc_gain_db": 20 * math.log10(abs(gain[0])),
        "pm_voltage_deg": voltage["pm_deg"],
        "cm_pm_deg": common["pm_deg"],
        "cm_ugf_mhz": common["ugf_hz"] / 1e6,
        "cm_dc_loop_gain_db": common["dc_gain_db"],
        "vocm": values["vocm"],
        "vsum": values["vsum"],
        "idd_ua": values["idd_ua"],
        "pair_devices_p": counts[BREAK_NETS[0]],
        "pair_devices_n": counts[BREAK_NETS[1]],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clista.drawnloop", description="ota1 loop gain inside the extracted int1")
    parser.parse_args(argv)
    try:
        header, netlist, folder = environment()
        figures = int1_loop(header, netlist, folder)
    except (CodeError, SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
