import math
from pathlib import Path

import numpy as np
import pytest

from pam4.prbs import prbs_symbols
from pam4.requirement import balance, filtered_mean, longest_run, read_symbols

CASES = Path(__file__).parent / "cases"
PERIOD = 200e-12
FASTEST = 14.8e6


def test_run_of_eight_top_symbols():
    # from the centre, 1.5 steps times 1 - exp(-8 T / tau), 0.2074 step
    result = balance(read_symbols(CASES / "run_of_eight_top_symbols.txt"), PERIOD, FASTEST)
    expected = 1.5 * (1 - math.exp(-8 * PERIOD * 2 * math.pi * FASTEST))
    assert expected == pytest.approx(0.2074, abs=1e-4)
    assert result.mean_steps == pytest.approx(expected, rel=1e-6)
    assert result.longest_run == 8
    assert not result.meets


def test_filter_decays_with_its_time_constant():
    means = filtered_mean([0] * 200, PERIOD, FASTEST)
    tau = 1 / (2 * math.pi * FASTEST)
    time = PERIOD * np.arange(1, 201)
    assert np.allclose(means, 1.5 * np.exp(-time / tau), rtol=1e-9)


def test_run_of_nine_fails_on_its_length():
    result = balance(read_symbols(CASES / "run_of_nine_symbols.txt"), PERIOD, FASTEST)
    assert result.longest_run == 9
    assert result.mean_steps < 0.1
    assert not result.meets


def test_prbs7_meets_and_prbs15_does_not():
    prbs7 = balance(prbs_symbols(4000, 1, 7), PERIOD, FASTEST)
    prbs15 = balance(prbs_symbols(4000, 1, 15), PERIOD, FASTEST)
    assert prbs7.mean_steps == pytest.approx(0.155, abs=0.005)
    assert prbs7.meets
    assert prbs15.mean_steps > 0.25
    assert not prbs15.meets


def test_longest_run():
    assert longest_run([1]) == 1
    assert longest_run([0, 0, 3, 3, 3, 1]) == 3


def test_missing_file_fails():
    with pytest.raises(OSError):
        read_symbols(CASES / "no_such_pattern.txt")


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        read_symbols(CASES / "garbled_symbols.txt")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(ValueError):
        read_symbols(path)


@pytest.mark.parametrize("symbols", [[], [0, 4, 1], [0.5, 1], [[0, 1], [2, 3]]])
def test_bad_symbols_fail(symbols):
    with pytest.raises(ValueError):
        balance(symbols, PERIOD, FASTEST)
