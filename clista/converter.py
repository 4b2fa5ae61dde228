"""Whole-converter benches: the test modes at the worst mismatch seed, and two conversions."""

import argparse
import os
import re
import string
import subprocess
import sys
from pathlib import Path

from .codes import VREF, CodeError
from .post import (DOUT_BITS, bits_value, checked_code, code_from_bits, conv_figures, cycle_samples, number, print_figures, rank,
                   read_values, settling_cycle, startup_count, tm_figures)

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# SOLVER
# No xtrtol: trtol stays at the 1 that ngspice sets for a deck with XSPICE models,
# since xtrtol=7 let one step span a clkgen gap ramp, across which Newton ran away
# (the note on the random stall). chgtol stays at its default for the same reason:
# at 1e-13 C the steps on the phase drivers grew and the transient stopped again.
# The conversions and the test modes run at the same settings.
SOLVER = {"tmax": "20n", "reltol": "1e-3", "method": "trap", "options": "sparse"}

# TIMING
# RSTN rises in cycle 0 and passes two synchroniser flops, then the controller spends
# one idle cycle, its start-up cycles and two reset cycles before it converts.
PERIOD = 1e-6
STROBE = 450e-9                 # comparator strobe, 50 ns before phase 1 ends
RSTN_RISE = 250e-9              # into cycle 0, in the flat high part of the clock
STARTUP_CYCLES = 32             # STARTUP_LAST + 1 in the controller
RESET_CYCLES = 2
FIRST_CYCLE = 3 + STARTUP_CYCLES + RESET_CYCLES
OSR_CODES = {128: 0, 256: 1, 512: 2, 1024: 3}

# RUN COST
TIMING_CYCLES = 20
RUSAGE = {
    "analysis_s": r"Transient analysis time",
    "points": r"Transient timepoints",
    "rejected": r"Rejected timepoints",
    "iterations": r"Transient iterations",
}

# PRODUCT COUNTS AND INPUTS
RANK_SEEDS = range(1, 21)
RANK_CYCLES = 3
TM_N = 256
CONV_N = 128
INPUTS = {"conv": 0.5, "conv_edge": 0.572}    # units of Vref

# POWER-UP
RAMP_CYCLES = 1                 # VDD and VDDD rise from 0 V over the first cycle
HOLD_CYCLES = 40
SETTLE_BAND = 10e-3
SETTLED_BAND = 1e-3             # over the last SETTLED_CYCLES held cycles
SETTLED_CYCLES = 10
GUARD_STEP = 2e-9                # longest step through the supply ramp
GUARD_AFTER_RAMP = 100e-9

KIT_SECTIONS = ("MOSlv", "MOShv", "RES", "CAP", "HBT")
READOUT_NODES = ["v(drdy)", *(f"v(dout{bit})" for bit in range(DOUT_BITS)), *(f"v(dmode{bit})" for bit in range(4))]


class SimulationError(RuntimeError):
    """An ngspice run that failed, stopped early or left out a result."""


class Template(string.Template):
    delimiter = "@"


# HEADER
def mismatch_header(text, seed):
    """The signoff header with the mismatch section of every kit library and the given seed."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise CodeError(f"a seed is a whole number from 1, not {seed!r}")
    found = []

    def section(match):
        kind, name = match.group(2), match.group(3)
        if kind not in KIT_SECTIONS:
            return match.group(0)
        if name.endswith(("_mismatch", "_stat")):
            raise CodeError(f"the header already holds section {name} of corner{kind}.lib")
        found.append(kind)
        return f"{match.group(1)}{name}_mismatch"

    text = re.sub(r"(?m)^((?i:\.lib)\s+\S*/corner(\w+)\.lib\s+)(\S+)[ \t]*$", section, text)
    for kind in KIT_SECTIONS:
        if found.count(kind) != 1:
            raise CodeError(f"the header loads corner{kind}.lib {found.count(kind)} times, not once")

    option = re.compile(r"(?im)^(\.options?\b.*?\bseed\s*=\s*)\d+\b")
    if len(option.findall(text)) != 1:
        raise CodeError("the header does not set the seed exactly once")
    return option.sub(rf"\g<1>{seed}", text)


def header_param(text, name):
    values = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$", text)
    if len(values) != 1:
        raise CodeError(f"the header sets {name} {len(values)} times, not once")
    return number(name, values[0])


# DECKS
def seconds(value):
    return f"{value * 1e6:.9g}u"


def inline(text, root=ROOT):
    """Reads in each project file that the text includes, since ngspice does not expand $ROOT."""
    def include(match):
        return f"* {match.group(1)}\n" + inline((root / match.group(1)).read_text(), root).rstrip("\n") + "\n"

    text = re.sub(r"(?m)^\.include\s+\$ROOT/(\S+)[ \t]*$", include, text)
    return text.replace("$ROOT", str(root))


def deck(template, fields):
    text = Template((BENCHES / f"{template}.sp").read_text()).substitute(fields)
    return inline(text)


def transient(stop, nodes=(), solver=SOLVER):
    lines = ["save " + " ".join(nodes)] if nodes else []
    lines += [
        f"option reltol={solver['reltol']} method={solver['method']}",
        "* a failed operating point must stop the run, never fall back to a transient one",
        "optran 1 1 1 0 1u 0",
        f"tran {solver['tmax']} {seconds(stop)} 0 {solver['tmax']}",
        "strcmp notrun $curplot const",
        "if $notrun = 0",
        '  echo "error: operating point failed"',
        "  quit 1",
        "end",
        "let tran_end = time[length(time) - 1]",
        "print tran_end",
    ]
    return "\n".join(lines)


def readout(results, vddd):
    level = f"{vddd / 2:g}"
    lines = ["* RESULTS", "* DOUT and DMODE hold until the next result, so they are read as DRDY falls"]
    for result in range(1, results + 1):
        lines.append(f"meas tran drdy{result} when v(drdy)={level} rise={result}")
        for bus, width in (("dout", DOUT_BITS), ("dmode", 4)):
            for bit in range(width):
                lines.append(f"meas tran r{result}_{bus}{bit} find v({bus}{bit}) when v(drdy)={level} fall={result}")
    return "\n".join(lines)


def int1_fields(netlist):
    """int1 from the netlist where signoff hands it over (its extraction, flat), else its schematic."""
    text = Path(netlist).read_text()
    if re.search(r"(?im)^\.subckt\s+int1\s", text):
        node = "xota_cmc" if re.search(r"(?i)\sxota_cmc\s", text) else "xota.cmc"
        return {"int1_include": "", "int1_cmc": node}
    return {"int1_include": ".include $ROOT/spice/int1.spice", "int1_cmc": "xota.cmc"}


def common_fields(header, netlist, stop, nodes=(), solver=SOLVER):
    return {
        "header": header,
        "netlist": netlist,
        "options": f".option {solver['options']}",
        "transient": transient(stop, nodes, solver),
        "cmfb_start": "0.75",
    } | int1_fields(netlist)


def osr_fields(n):
    if n not in OSR_CODES:
        raise CodeError(f"the controller converts at N = {', '.join(map(str, OSR_CODES))}, not {n!r}")
    return {"n": n, "osr1": OSR_CODES[n] >> 1, "osr0": OSR_CODES[n] & 1}


# RUNS
# A failed measure leaves its name unprinted, and read_values names it.
FATAL = re.compile(r"(?im)^(?:.*(?:timestep too small|simulation\(s\) aborted|transient op finished|failed to load simulation binary).*|\s*error\b(?!: measure).*)$")


def check_run(text, returncode, stop, log):
    fatal = [match.group(0).strip() for match in FATAL.finditer(text)]
    if returncode != 0 or fatal:
        reason = fatal[0] if fatal else f"exit code {returncode}"
        raise SimulationError(f"ngspice failed in {log}: {reason}")
    try:
        end = read_values(text, ["tran_end"])["tran_end"]
    except CodeError as error:
        raise SimulationError(f"no transient in {log}: {error}") from None
    if end < stop * (1 - 1e-9):
        raise SimulationError(f"the transient of {log} stopped at {end * 1e6:.4g} us of {stop * 1e6:.4g} us")


def simulate(text, folder, name, stop):
    """Runs one deck in folder and returns its log, which must show a whole run."""
    return simulate_all([(text, name, stop)], folder)[name]


def simulate_all(runs, folder, parallel=2):
    """Runs (deck, name, stop) decks, up to parallel at once, and returns each log by name."""
    waiting, running, logs = list(runs), [], {}
    while waiting or running:
        while waiting and len(running) < parallel:
            text, name, stop = waiting.pop(0)
            path, log = folder / f"{name}.sp", folder / f"{name}.log"
            path.write_text(text)
            handle = open(log, "w")
            process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
            running.append((process, handle, name, stop, log))
        process, handle, name, stop, log = running.pop(0)
        process.wait()
        handle.close()
        text = log.read_text(errors="replace")
        try:
            check_run(text, process.returncode, stop, log)
        except SimulationError:
            for other in running:
                other[0].kill()
                other[0].wait()
                other[1].close()
            raise
        logs[name] = text
    return logs


def read_codes(text, expected, vddd, n, log):
    """The code of each result, given (cycle of its DRDY, test mode) for each."""
    codes = []
    for result, (cycle, test_mode) in enumerate(expected, 1):
        try:
            when = read_values(text, [f"drdy{result}"])[f"drdy{result}"]
        except CodeError:
            raise SimulationError(f"no DRDY for result {result} in {log}") from None
        if abs(when - cycle * PERIOD) > PERIOD / 2:
            raise SimulationError(f"DRDY of result {result} came at {when * 1e6:.3f} us, not in cycle {cycle}, in {log}")
        names = [f"r{result}_dout{bit}" for bit in range(DOUT_BITS)] + [f"r{result}_dmode{bit}" for bit in range(4)]
        values = read_values(text, names)
        code = code_from_bits([values[name] for name in names[:DOUT_BITS]], vddd)
        mode = bits_value([values[name] for name in names[DOUT_BITS:]], vddd, "DMODE")
        if mode != test_mode << 2 | OSR_CODES[n]:
            raise SimulationError(f"result {result} carries DMODE {mode:04b}, not TM {test_mode:02b} at N = {n}, in {log}")
        codes.append(checked_code(code, n))
    return codes


def progress(text):
    print(text, file=sys.stderr, flush=True)


# TEST MODES
def rank_offsets(header, netlist, folder, seeds, cycles):
    """In-situ (ota1, ota2) offsets in volts of each seed, the converter held in reset for cycles."""
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise CodeError(f"the converter is held in reset for a whole number of cycles, not {cycles!r}")
    text = header.read_text()
    stop = (cycles - 0.5) * PERIOD
    runs = []
    for seed in seeds:
        path = folder / f"header_s{seed:02d}.spice"
        path.write_text(mismatch_header(text, seed))
        fields = common_fields(path, netlist, stop) | {"tmeasure": seconds((cycles - 1) * PERIOD + STROBE)}
        runs.append((deck("tm_rank", fields), f"rank_s{seed:02d}", stop))
    # every seed at once, so that the test-mode runs that wait for the ranking start early
    logs = simulate_all(runs, folder, parallel=len(runs))
    offsets = {}
    for seed in seeds:
        values = read_values(logs[f"rank_s{seed:02d}"], ["vos1", "vos2"])
        offsets[seed] = (values["vos1"], values["vos2"])
        progress(f"seed {seed}: ota1 offset {values['vos1'] * 1e3:.4f} mV, ota2 offset {values['vos2'] * 1e3:.4f} mV")
    return offsets


def tm(header, netlist, folder, seeds=RANK_SEEDS, cycles=RANK_CYCLES, n=TM_N):
    """Offset and gain error at the seed with the largest in-situ ota1 offset."""
    vddd = header_param(header.read_text(), "vddd")
    seeds = list(seeds)
    offsets = rank_offsets(header, netlist, folder, seeds, cycles)
    ordered = rank([(seed, pair[0]) for seed, pair in offsets.items()], seeds)
    seed = ordered[0][0]
    progress(f"converting at seed {seed}")

    # The two test modes run side by side, each from power-up on the same die, because
    # one run after the other does not fit in CI's time.
    first = FIRST_CYCLE + n
    stop = (first + 2) * PERIOD
    runs = []
    for name, (tm1, tm0) in (("tm01", (0, 1)), ("tm10", (1, 0))):
        fields = common_fields(folder / f"header_s{seed:02d}.spice", netlist, stop, READOUT_NODES) | osr_fields(n) | {
            "tm1": tm1,
            "tm0": tm0,
            "readout": readout(1, vddd),
            "treset": seconds((FIRST_CYCLE - RESET_CYCLES - 1) * PERIOD + STROBE),
            "tfirst": seconds(FIRST_CYCLE * PERIOD + STROBE),
        }
        runs.append((deck("tm", fields), name, stop))
    logs = simulate_all(runs, folder)
    (code01,) = read_codes(logs["tm01"], [(first, 0b01)], vddd, n, folder / "tm01.log")
    (code10,) = read_codes(logs["tm10"], [(first, 0b10)], vddd, n, folder / "tm10.log")
    values = read_values(logs["tm01"], ["vos1", "vos2", "first_v1p", "first_v1n", "first_v2p", "first_v2n"])

    figures = tm_figures(code01, code10, n)
    figures |= {"code01": code01, "code10": code10, "seed": seed, "vos1_seed_mv": offsets[seed][0] * 1e3}
    figures |= {f"rank_vos1_mv_s{each:02d}": value * 1e3 for each, value in ordered}
    figures |= {
        "vos1_mv": values["vos1"] * 1e3,
        "vos2_mv": values["vos2"] * 1e3,
        "vocm1_v": (values["first_v1p"] + values["first_v1n"]) / 2,
        "vocm2_v": (values["first_v2p"] + values["first_v2n"]) / 2,
    }
    return figures


# CONVERSIONS
def conv(header, netlist, folder, vin, n=CONV_N, cmfb_offsets=(0.0,)):
    """A conversion of +vin (V) from power-up and the next one of -vin, and the supply current of
    the first, once for each start value of the CMFB storage nodes (V from 0.75 V), side by side."""
    vddd = header_param(header.read_text(), "vddd")
    first = FIRST_CYCLE + n
    second = first + RESET_CYCLES + n
    stop = (second + 2) * PERIOD

    # One run converts both inputs, because a second start-up costs more CPU time than
    # a second run saves in wall time. The input turns in the first reset cycle after
    # the first result.
    runs = []
    for index, offset in enumerate(cmfb_offsets):
        fields = common_fields(header, netlist, stop, READOUT_NODES) | osr_fields(n) | {
            "vin1": f"{vin:g}",
            "vin2": f"{-vin:g}",
            "tstep": seconds(first * PERIOD + RSTN_RISE),
            "cmfb_offset": f"{offset:g}",
            "cmfb_start": f"{0.75 + offset:g}",
            "readout": readout(2, vddd),
            "tstart": seconds((FIRST_CYCLE - RESET_CYCLES) * PERIOD),
            "tdone": seconds(first * PERIOD),
        }
        runs.append((deck("conv", fields), "conv" if index == 0 else f"conv_cmfb{index}", stop))
    logs = simulate_all(runs, folder, parallel=len(runs))

    results = []
    for _, name, _ in runs:
        log = folder / f"{name}.log"
        code_pos, code_neg = read_codes(logs[name], [(first, 0), (second, 0)], vddd, n, log)
        values = read_values(logs[name], ["ivdd", "v1swing", "v2swing"])
        drawn = -values["ivdd"]
        if drawn <= 0:
            raise SimulationError(f"VDD delivers no current in {log} ({drawn * 1e6:.3g} uA)")
        figures = conv_figures(code_pos, code_neg, vin, -vin, n)
        figures |= {
            "code_pos": code_pos,
            "code_neg": code_neg,
            "iavg_ua": drawn * 1e6,
            "v1_swing_vref": values["v1swing"] / VREF,
            "v2_swing_vref": values["v2swing"] / VREF,
        }
        results.append(figures)
    return results


def cmfb_start(header, netlist, folder, vin, cmfb_offset, n=CONV_N):
    """conv, and beside it conv with both CMFB storage nodes started cmfb_offset (V) away."""
    plain, moved = conv(header, netlist, folder, vin, n, (0.0, cmfb_offset))
    shift_pos = moved["code_pos"] - plain["code_pos"]
    shift_neg = moved["code_neg"] - plain["code_neg"]
    return plain | {
        "cmfb_code_pos": moved["code_pos"],
        "cmfb_code_neg": moved["code_neg"],
        "cmfb_shift_pos_counts": shift_pos,
        "cmfb_shift_neg_counts": shift_neg,
        "cmfb_shift_counts": max(abs(shift_pos), abs(shift_neg)),
    }


# POWER-UP
def step_guard(until, step):
    """PWL corners every step up to until, alternating 0 and 1 mV, each a breakpoint."""
    count = round(until / step)
    if count < 1 or abs(count * step - until) > step * 1e-6:
        raise CodeError(f"the guard lasts a whole number of {step * 1e9:g} ns steps, not {until * 1e6:g} us")
    return " ".join(f"{seconds(index * step)} {index % 2}m" for index in range(count + 1))


def startup(header, netlist, folder, hold=HOLD_CYCLES):
    """Cycles after a supply ramp until each OTA's output common mode is within SETTLE_BAND of its final value."""
    if isinstance(hold, bool) or not isinstance(hold, int) or hold <= SETTLED_CYCLES:
        raise CodeError(f"the converter is held for a whole number of cycles above {SETTLED_CYCLES}, not {hold!r}")
    text = header.read_text()
    vdd, vddd = header_param(text, "vdd"), header_param(text, "vddd")

    # RSTN rises in the cycle after the last sample, and the check of the release
    # stops one cycle after the integrators leave reset.
    rise_cycle = RAMP_CYCLES + hold
    release = rise_cycle + FIRST_CYCLE
    stop = (release + 1) * PERIOD
    samples = [
        f"meas tran cm{ota}_c{cycle:02d} find cm{ota} at={seconds((RAMP_CYCLES + cycle - 1) * PERIOD + STROBE)}"
        for ota in (1, 2) for cycle in range(1, hold + 1)
    ]
    fields = common_fields(header, netlist, stop) | {
        "hold": hold,
        "ramp": seconds(RAMP_CYCLES * PERIOD),
        "guard": step_guard(RAMP_CYCLES * PERIOD + GUARD_AFTER_RAMP, GUARD_STEP),
        "trelease": seconds(rise_cycle * PERIOD + RSTN_RISE),
        "samples": "\n".join(samples),
        "vdd_half": f"{vdd / 2:g}",
        "vddd_half": f"{vddd / 2:g}",
    }
    log_path = folder / "startup.log"
    log = simulate(deck("startup", fields), folder, "startup", stop)

    figures = {}
    for ota in (1, 2):
        values = cycle_samples(log, f"cm{ota}", hold)
        for cycle, value in enumerate(values, 1):
            progress(f"ota{ota} cycle {cycle}: {value:.5f} V")
        figures[f"settle_ota{ota}_cycles"] = settling_cycle(values, SETTLE_BAND, SETTLED_BAND, SETTLED_CYCLES)
        figures[f"vocm_ota{ota}_v"] = values[-1]
    worst = max(figures["settle_ota1_cycles"], figures["settle_ota2_cycles"])

    # RELEASE
    edges = read_values(log, ["rsti_fall", "rst_fall", "drdy_max"])
    if edges["drdy_max"] > 0.1 * vddd:
        raise SimulationError(f"DRDY rose to {edges['drdy_max']:.3g} V before any conversion in {log_path}")
    start = release * PERIOD
    if abs(edges["rsti_fall"] - start) > PERIOD / 2:
        raise SimulationError(f"RSTI fell at {edges['rsti_fall'] * 1e6:.3f} us, not in cycle {release}, in {log_path}")
    if not start < edges["rst_fall"] < start + STROBE:
        raise SimulationError(f"the integrators left reset at {edges['rst_fall'] * 1e6:.3f} us, not in phase 1 of cycle {release}, in {log_path}")

    return figures | {
        "settle_cycles": worst,
        "startup_count": startup_count(worst),
        "first_cycle": round(edges["rsti_fall"] / PERIOD) - rise_cycle,
    }


# RUN COST
def rusage_figures(text, cycles, log):
    """Seconds, time points and Newton iterations per cycle from ngspice's rusage all."""
    found = {}
    for name, label in RUSAGE.items():
        values = re.findall(rf"(?m)^{re.escape(label)}(?: \(seconds\))? = (\S+)\s*$", text)
        if len(values) != 1:
            raise SimulationError(f"{log} prints '{label}' {len(values)} times, not once")
        found[name] = number(label, values[0])
    if found["points"] <= 0 or found["analysis_s"] <= 0:
        raise SimulationError(f"{log} reports no transient time points or no analysis time")
    return {
        "s_per_cycle": found["analysis_s"] / cycles,
        "points_per_cycle": found["points"] / cycles,
        "iterations_per_point": found["iterations"] / found["points"],
        "rejected_per_cycle": found["rejected"] / cycles,
    }


def timing(header, netlist, folder, vin, solver=SOLVER, cycles=TIMING_CYCLES):
    """Cost of the first cycles of the conv deck from power-up, with the given solver."""
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise CodeError(f"the timing run lasts a whole number of cycles, not {cycles!r}")
    stop = cycles * PERIOD
    fields = common_fields(header, netlist, stop, (), solver) | osr_fields(CONV_N) | {
        "vin1": f"{vin:g}",
        "vin2": f"{vin:g}",
        "tstep": "1",
        "cmfb_offset": "0",
        "readout": "rusage all",
        "tstart": "0",
        "tdone": seconds(stop),
    }
    log = simulate(deck("conv", fields), folder, "timing", stop)
    return rusage_figures(log, cycles, folder / "timing.log") | {"cycles": cycles, "reltol": float(solver["reltol"])}


# COMMAND
def environment():
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise CodeError(f"{name} is not set; run this bench through signoff")
        paths.append(Path(value).resolve())
    header, netlist, folder = paths
    if ".subckt" not in netlist.read_text().lower():
        raise CodeError(f"{netlist} holds no subcircuit")
    return header, netlist, folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clista.converter", description="Whole-converter benches at one signoff corner")
    parser.add_argument("bench", choices=["tm", "timing", "startup", *INPUTS])
    parser.add_argument("--reltol", type=float, help="the timing run's reltol (default: that of conv and tm)")
    parser.add_argument("--cmfb-offset", type=float, metavar="VOLTS",
                        help="convert again with both CMFB storage nodes started this far from 0.75 V, and print the code shift")
    args = parser.parse_args(argv)
    if args.bench in ("tm", "timing", "startup") and args.cmfb_offset is not None:
        parser.error("--cmfb-offset applies to the conversions only")
    if args.bench != "timing" and args.reltol is not None:
        parser.error("--reltol applies to the timing run only")
    try:
        header, netlist, folder = environment()
        if args.bench == "tm":
            figures = tm(header, netlist, folder)
        elif args.bench == "startup":
            figures = startup(header, netlist, folder)
        elif args.bench == "timing":
            solver = SOLVER if args.reltol is None else SOLVER | {"reltol": f"{args.reltol:g}"}
            figures = timing(header, netlist, folder, INPUTS["conv"] * VREF, solver)
        elif args.cmfb_offset is None:
            (figures,) = conv(header, netlist, folder, INPUTS[args.bench] * VREF)
        else:
            figures = cmfb_start(header, netlist, folder, INPUTS[args.bench] * VREF, args.cmfb_offset)
    except (CodeError, SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
