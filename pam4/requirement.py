import math
import sys
from dataclasses import dataclass

import numpy as np

from pam4.prbs import prbs_symbols

LEVELS = 4
CENTRE = (LEVELS - 1) / 2
MEAN_LIMIT = 0.2    # steps from the centre
RUN_LIMIT = 8       # symbols


@dataclass
class Balance:
    mean_steps: float   # farthest filtered mean from the centre
    longest_run: int

    @property
    def meets(self):
        return self.mean_steps <= MEAN_LIMIT and self.longest_run <= RUN_LIMIT


def _checked(symbols):
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or len(symbols) == 0:
        raise ValueError("no symbols")
    if not np.issubdtype(symbols.dtype, np.integer) or np.any((symbols < 0) | (symbols >= LEVELS)):
        raise ValueError("symbols must be whole levels 0..3")
    return symbols.astype(int)


def filtered_mean(symbols, period, corner):
    """Level mean through a one-pole low-pass at corner (Hz), at the end of each symbol.

    The filter starts settled at the centre of the four levels, as the
    reference does once the carrier has run for five time constants.
    """
    symbols = _checked(symbols)
    if period <= 0 or corner <= 0:
        raise ValueError("period and corner must be positive")
    decay = math.exp(-2 * math.pi * corner * period)
    means = np.empty(len(symbols))
    mean = CENTRE
    for index, symbol in enumerate(symbols):
        mean = symbol + (mean - symbol) * decay
        means[index] = mean
    return means


def longest_run(symbols):
    symbols = _checked(symbols)
    changes = np.flatnonzero(np.diff(symbols)) + 1
    edges = np.concatenate(([0], changes, [len(symbols)]))
    return int(np.diff(edges).max())


def balance(symbols, period, corner):
    """How far a pattern strays from the data requirement at a filter corner."""
    means = filtered_mean(symbols, period, corner)
    return Balance(float(np.abs(means - CENTRE).max()), longest_run(symbols))


def read_symbols(path):
    """Levels 0..3 from a text file, separated by white space."""
    with open(path) as file:
        words = file.read().split()
    if not words:
        raise ValueError(f"{path}: no symbols")
    for number, word in enumerate(words, 1):
        if word not in ("0", "1", "2", "3"):
            raise ValueError(f"{path}: symbol {number} is {word!r}, not a level 0..3")
    return np.array([int(word) for word in words])


def main(argv=None):
    import argparse

    from pam4.units import parse_value
    parser = argparse.ArgumentParser(prog="python3 -m pam4.requirement",
                                     description="filtered mean and longest run of a PAM-4 pattern")
    parser.add_argument("symbols", nargs="?", help="file of levels 0..3; else a PRBS")
    parser.add_argument("--order", type=int, default=7)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--count", type=int, default=4000)
    parser.add_argument("--period", type=parse_value, default=200e-12)
    parser.add_argument("--corner", type=parse_value, default=16.24e6, help="low-pass corner in Hz, the fastest measured")
    args = parser.parse_args(argv)
    try:
        symbols = read_symbols(args.symbols) if args.symbols else prbs_symbols(args.count, args.seed, args.order)
        result = balance(symbols, args.period, args.corner)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"mean_steps = {result.mean_steps:.4f}")
    print(f"longest_run = {result.longest_run}")
    print(f"meets = {int(result.meets)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
