"""Step check of the converter transient: a run with a large step against a 2 ns run."""

import argparse
import re
import sys

LINE = re.compile(r"^\s*(v1_uv|v2_uv|y)_(\d+)\s*=\s*(\S+)\s*$")
LIMIT_UV = 10.0
MIN_CYCLES = 30


class StepCheckError(ValueError):
    """A run log that cannot be compared."""


def read_strobes(text):
    """v1 and v2 in uV and the decision at each strobe, keyed by cycle."""
    strobes = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, cycle, value = match.group(1), int(match.group(2)), match.group(3)
        try:
            number = float(value)
        except ValueError:
            raise StepCheckError(f"{name}_{cycle} is not a number: {value!r}") from None
        if number != number or abs(number) == float("inf"):
            raise StepCheckError(f"{name}_{cycle} is not finite: {value!r}")
        entry = strobes.setdefault(cycle, {})
        if name in entry:
            raise StepCheckError(f"{name}_{cycle} printed twice")
        entry[name] = number
    if not strobes:
        raise StepCheckError("no strobe values printed")
    for cycle, entry in strobes.items():
        missing = {"v1_uv", "v2_uv", "y"} - set(entry)
        if missing:
            raise StepCheckError(f"cycle {cycle} lacks {', '.join(sorted(missing))}")
        if entry["y"] not in (0.0, 1.0):
            raise StepCheckError(f"y_{cycle} is not a decision: {entry['y']}")
    return strobes


def compare(reference, candidate):
    """Largest v1 and v2 differences in uV and the count of differing decisions."""
    if sorted(reference) != sorted(candidate):
        raise StepCheckError("the two runs printed different cycles")
    if len(reference) < MIN_CYCLES:
        raise StepCheckError(f"only {len(reference)} cycles, at least {MIN_CYCLES} needed")
    dv1 = max(abs(reference[k]["v1_uv"] - candidate[k]["v1_uv"]) for k in reference)
    dv2 = max(abs(reference[k]["v2_uv"] - candidate[k]["v2_uv"]) for k in reference)
    flips = sum(reference[k]["y"] != candidate[k]["y"] for k in reference)
    return {"dv1_max_uv": dv1, "dv2_max_uv": dv2, "decisions_differ": flips,
            "passes": int(flips == 0 and dv1 <= LIMIT_UV and dv2 <= LIMIT_UV)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="log of the 2 ns run")
    parser.add_argument("candidate", help="log of the run under test")
    args = parser.parse_args(argv)
    try:
        with open(args.reference) as one, open(args.candidate) as other:
            result = compare(read_strobes(one.read()), read_strobes(other.read()))
    except (OSError, StepCheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value:g}")
    return 0 if result["passes"] else 1


if __name__ == "__main__":
    sys.exit(main())
