"""Production screen from the two test-mode codes."""

import argparse
import sys

from .codes import CodeError, VREF, gain_error, offset

OFFSET_LIMIT = 400e-6
GAIN_LIMIT = 0.001


def screen(code01, code10, n=256, vref=VREF):
    """Offset (V), gain error (fraction) and the verdict."""
    vos = offset(code01, n, vref)
    gain = gain_error(code01, code10, n, vref)
    passed = abs(vos) <= OFFSET_LIMIT and abs(gain) <= GAIN_LIMIT
    return vos, gain, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset and gain screen from the TM=01 and TM=10 codes")
    parser.add_argument("code01", type=int)
    parser.add_argument("code10", type=int)
    parser.add_argument("--n", type=int, default=256)
    parser.add_argument("--vref", type=float, default=VREF)
    args = parser.parse_args(argv)
    try:
        vos, gain, passed = screen(args.code01, args.code10, args.n, args.vref)
    except CodeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"offset_uv = {vos * 1e6:.1f}")
    print(f"gain_error_pct = {gain * 100:.4f}")
    print("PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
