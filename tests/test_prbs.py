from pathlib import Path

import numpy as np
import pytest

from pam4.prbs import main, prbs_bits, prbs_symbols, pwl_points, read_header
from pam4.units import parse_value


@pytest.mark.parametrize("order, taps", [(7, (7, 6)), (9, (9, 5)), (15, (15, 14))])
def test_recurrence_and_period(order, taps):
    period = 2**order - 1
    bits = prbs_bits(order, 1, 3 * period)
    k = np.arange(order, len(bits))
    assert np.array_equal(bits[k], bits[k - taps[0]] ^ bits[k - taps[1]])
    assert np.array_equal(bits[:period], bits[period:2 * period])
    assert bits[:period].sum() == 2 ** (order - 1)


def test_first_symbols_from_all_ones():
    # bits 1111111 0000001, pairs 11 11 11 10 00 00 01, Gray levels 2 2 2 3 0 0 1
    assert list(prbs_symbols(7, 127, 7)) == [2, 2, 2, 3, 0, 0, 1]


def test_seed_is_the_start_of_the_stream():
    assert list(prbs_bits(9, 0b100000011, 9)) == [1, 0, 0, 0, 0, 0, 0, 1, 1]


def test_deterministic():
    assert np.array_equal(prbs_symbols(64, 5), prbs_symbols(64, 5))
    assert not np.array_equal(prbs_symbols(64, 5), prbs_symbols(64, 6))


@pytest.mark.parametrize("order, seed", [(7, 0), (7, 128), (9, 512), (8, 1)])
def test_bad_seed_or_order(order, seed):
    with pytest.raises(ValueError):
        prbs_bits(order, seed, 10)


def test_pwl_edges_start_on_the_boundary():
    points = pwl_points([1, 3, 3, 0], 200e-12, 20e-12, start=50e-12)
    expected = [(0, 1), (50e-12, 1), (250e-12, 1), (270e-12, 3), (650e-12, 3), (670e-12, 0), (850e-12, 0)]
    assert len(points) == len(expected)
    for (time, value), (time_expected, value_expected) in zip(points, expected):
        assert time == pytest.approx(time_expected, abs=1e-18)
        assert value == value_expected


def test_command_line(tmp_path):
    out = tmp_path / "sym.inc"
    assert main(["--symbols", "64", "--seed", "1", "--period", "200p", "--edge", "20p", "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == "vsym sym 0 pwl("
    assert lines[-1] == "+ )"
    points = np.array([[float(field) for field in line[1:].split()] for line in lines[2:-1]])
    assert np.all(np.diff(points[:, 0]) > 0)
    assert points[-1, 0] == pytest.approx(64 * 200e-12)
    centres = (np.arange(64) + 0.5) * 200e-12
    assert np.array_equal(np.interp(centres, points[:, 0], points[:, 1]), prbs_symbols(64, 1))


def test_command_line_fails_on_bad_seed(tmp_path):
    argv = ["--symbols", "8", "--seed", "0", "--period", "200p", "--edge", "20p", "--out", str(tmp_path / "x")]
    assert main(argv) != 0


@pytest.mark.parametrize("text, value", [("200p", 200e-12), ("20ps", 20e-12), ("1.5n", 1.5e-9), ("2meg", 2e6), ("-3m", -3e-3), ("1e-3", 1e-3)])
def test_parse_value(text, value):
    assert parse_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "p", "1x", "2 p", "abc"])
def test_parse_value_rejects(text):
    with pytest.raises(ValueError):
        parse_value(text)


def test_header_reads_back(tmp_path):
    path = tmp_path / "stimulus.inc"
    assert main(["--symbols", "40", "--seed", "5", "--period", "200p", "--edge", "20p",
                      "--start", "3u", "--out", str(path)]) == 0
    settings = read_header(path)
    assert settings == {"order": 7, "seed": 5, "symbols": 40, "period": 200e-12, "start": 3e-6}


def test_header_missing_fails(tmp_path):
    path = tmp_path / "stimulus.inc"
    path.write_text("vsym sym 0 pwl(\n+ 0 0\n+ )\n")
    with pytest.raises(ValueError):
        read_header(path)


def test_preamble_known_answer(tmp_path):
    # preamble 1 2 1 2, then PRBS7 from all ones: levels 2 2 2
    path = tmp_path / "stimulus.inc"
    assert main(["--symbols", "3", "--seed", "127", "--preamble", "4", "--period", "200p", "--edge", "20p",
                 "--start", "1n", "--out", str(path)]) == 0
    lines = path.read_text().splitlines()
    points = np.array([[float(field) for field in line[1:].split()] for line in lines[2:-1]])
    centres = 1e-9 + (np.arange(7) + 0.5) * 200e-12
    assert list(np.interp(centres, points[:, 0], points[:, 1])) == [1, 2, 1, 2, 2, 2, 2]
    settings = read_header(path)
    assert settings["preamble"] == 4 and settings["symbols"] == 3 and settings["start"] == pytest.approx(1e-9)


def test_preamble_garbled_header_fails():
    with pytest.raises(ValueError):
        read_header(Path(__file__).parent / "cases" / "garbled_preamble.inc")


def test_preamble_negative_fails(tmp_path):
    argv = ["--symbols", "8", "--seed", "1", "--preamble", "-2", "--period", "200p", "--edge", "20p",
            "--out", str(tmp_path / "x")]
    assert main(argv) != 0
