import argparse
import re
import sys

import numpy as np

from pam4.units import parse_value

# feedback taps of x^n + x^m + 1
POLYNOMIALS = {7: (7, 6), 9: (9, 5), 15: (15, 14)}

# Gray code, (first bit, second bit) to level
GRAY = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}


def prbs_bits(order, seed, count):
    """Bits of PRBS7 (x^7 + x^6 + 1), PRBS9 (x^9 + x^5 + 1) or PRBS15 (x^15 + x^14 + 1).

    The seed is the first `order` bits of the stream, most significant bit first.
    Every later bit is b[k] = b[k - n] xor b[k - m].
    """
    if order not in POLYNOMIALS:
        raise ValueError(f"PRBS order must be one of {sorted(POLYNOMIALS)}, not {order}")
    if not 0 < seed < 2**order:
        raise ValueError(f"PRBS{order} seed must be in 1..{2**order - 1}, not {seed}")
    if count < 0:
        raise ValueError("bit count must not be negative")
    n, m = POLYNOMIALS[order]
    bits = np.zeros(max(count, order), dtype=np.int8)
    for i in range(order):
        bits[i] = (seed >> (order - 1 - i)) & 1
    for k in range(order, count):
        bits[k] = bits[k - n] ^ bits[k - m]
    return bits[:count]


def prbs_symbols(count, seed, order=7):
    """PAM-4 levels 0..3 from consecutive bit pairs, Gray-mapped (00, 01, 11, 10)."""
    bits = prbs_bits(order, seed, 2 * count)
    return np.array([GRAY[(int(bits[2 * i]), int(bits[2 * i + 1]))] for i in range(count)], dtype=int)


def preamble_symbols(count):
    """Levels 1 and 2 in turn, starting with 1, whose mean is the centre of the four levels."""
    if count < 0:
        raise ValueError("preamble length must not be negative")
    return np.array([1 + index % 2 for index in range(count)], dtype=int)


def pwl_points(symbols, period, edge, start=0.0):
    """Corner points of a staircase whose edges start on the symbol boundaries."""
    if not 0 < edge < period:
        raise ValueError("edge must be positive and shorter than the period")
    if start < 0:
        raise ValueError("start must not be negative")
    symbols = list(symbols)
    if not symbols:
        raise ValueError("no symbols")
    points = [(0.0, symbols[0])]
    if start > 0:
        points.append((start, symbols[0]))
    for i in range(1, len(symbols)):
        if symbols[i] != symbols[i - 1]:
            boundary = start + i * period
            points.append((boundary, symbols[i - 1]))
            points.append((boundary + edge, symbols[i]))
    points.append((start + len(symbols) * period, symbols[-1]))
    return points


def pwl_source(symbols, period, edge, start=0.0, name="vsym", plus="sym", minus="0"):
    lines = [f"{name} {plus} {minus} pwl("]
    lines += [f"+ {time:.12g} {value}" for time, value in pwl_points(symbols, period, edge, start)]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


HEADER = re.compile(
    r"\* PRBS(?P<order>\d+) seed (?P<seed>\d+), (?P<symbols>\d+) symbols, .*?"
    r"(?:after a preamble of (?P<preamble>\d+) symbols of levels 1 and 2, )?"
    r"period (?P<period>\S+) s, edge (?P<edge>\S+) s, start (?P<start>\S+) s\s*$"
)


def read_header(path):
    """Settings of a stimulus file written by main(), from its first line."""
    with open(path) as file:
        line = file.readline()
    match = HEADER.match(line)
    if not match:
        raise ValueError(f"{path}: no PRBS header line")
    # A preamble that the pattern does not read would shift every symbol.
    if "preamble" in line and match["preamble"] is None:
        raise ValueError(f"{path}: the preamble in the header line cannot be read")
    settings = {
        "order": int(match["order"]),
        "seed": int(match["seed"]),
        "symbols": int(match["symbols"]),
        "period": float(match["period"]),
        "start": float(match["start"]),
    }
    if match["preamble"] is not None:
        settings["preamble"] = int(match["preamble"])
    return settings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pam4.prbs", description="PRBS PAM-4 symbols as an ngspice PWL source")
    parser.add_argument("--symbols", type=int, required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--order", type=int, default=7, choices=sorted(POLYNOMIALS))
    parser.add_argument("--period", type=parse_value, required=True, help="symbol period, e.g. 200p")
    parser.add_argument("--edge", type=parse_value, required=True, help="linear edge time, e.g. 20p")
    parser.add_argument("--start", type=parse_value, default=0.0, help="time of the first edge; symbol 0 is held before it")
    parser.add_argument("--preamble", type=int, default=0, help="symbols of levels 1 and 2 in turn before the PRBS symbols")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.symbols < 1:
            raise ValueError("at least one symbol is needed")
        symbols = np.concatenate([preamble_symbols(args.preamble), prbs_symbols(args.symbols, args.seed, args.order)])
        text = pwl_source(symbols, args.period, args.edge, args.start)
        preamble = f"after a preamble of {args.preamble} symbols of levels 1 and 2, " if args.preamble else ""
        header = (
            f"* PRBS{args.order} seed {args.seed}, {args.symbols} symbols, Gray-mapped levels 0..3, "
            f"{preamble}period {args.period:g} s, edge {args.edge:g} s, start {args.start:g} s\n"
        )
        with open(args.out, "w") as file:
            file.write(header + text)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
