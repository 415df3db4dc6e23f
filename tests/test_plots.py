import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

source = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(source)
source.loader.exec_module(plots)


def model_run(tmp_path, model="staircase_model.txt", transistor="staircase_transistor.txt"):
    folder = tmp_path / "model" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    if model:
        shutil.copy(CASES / model, folder / "staircase_model.txt")
    if transistor:
        shutil.copy(CASES / transistor, folder / "staircase_transistor.txt")
    return folder


def test_staircase_plot(tmp_path):
    folder = model_run(tmp_path)
    assert plots.model_folders(str(tmp_path)) == [str(folder)]
    target = tmp_path / "staircase.png"
    plots.plot_staircase([str(folder)], str(target))
    assert 0 < target.stat().st_size < 100_000


def test_staircase_needs_both_files(tmp_path):
    model_run(tmp_path, transistor=None)
    with pytest.raises(FileNotFoundError):
        plots.model_folders(str(tmp_path))


def test_staircase_garbled(tmp_path):
    folder = model_run(tmp_path, model="garbled.txt")
    with pytest.raises(ValueError):
        plots.plot_staircase([str(folder)], str(tmp_path / "staircase.png"))


def test_no_model_run(tmp_path):
    assert plots.model_folders(str(tmp_path)) == []


def test_offset_log_without_figure(tmp_path):
    folder = tmp_path / "trim" / "spec" / "trim" / "ss_cold_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("offset_before_mv = 3.1\n")
    (folder / "cells.spice").write_text("* detector, extracted by Magic\n")
    with pytest.raises(ValueError):
        plots.read_offsets(str(tmp_path))


def test_missing_runs_fail(tmp_path):
    assert plots.main([str(tmp_path), "--out", str(tmp_path)]) == 1


def psrr_run(tmp_path, corner, rows):
    folder = tmp_path / "psrr" / "spec" / "psrr" / corner
    folder.mkdir(parents=True)
    (folder / "psrr_response.txt").write_text("\n".join(rows) + "\n")
    (folder / "command.log").write_text("psrr_db = -21.5\n")
    (folder / "cells.spice").write_text("* tia, extracted by Magic\n")
    return folder


def test_psrr_plot(tmp_path):
    rows = [f"{frequency:g} 0.01 0.02 {frequency:g} 0.03 -0.01" for frequency in (1e6, 1e7, 1e8, 1e9)]
    for corner in plots.CORNERS:
        psrr_run(tmp_path, corner, rows)
    target = tmp_path / "psrr.png"
    plots.plot_psrr(str(tmp_path), str(target))
    assert 0 < target.stat().st_size < 100_000


def test_psrr_one_operating_point(tmp_path):
    rows = [f"{frequency:g} 0.01 0.02" for frequency in (1e6, 1e7, 1e8, 1e9)]
    for corner in plots.CORNERS:
        psrr_run(tmp_path, corner, rows)
    with pytest.raises(ValueError):
        plots.plot_psrr(str(tmp_path), str(tmp_path / "psrr.png"))


def test_moving_mean_of_the_preamble():
    time = np.arange(0, 4e-9, 1e-12)
    square = (np.floor(time / 200e-12) % 2).astype(float)
    centres, means = plots.moving_mean(time, square, 400e-12)
    assert np.allclose(means[5:-5], 0.5, atol=0.01)
    assert abs(centres[0] - 200e-12) < 2e-12
    ramp_centres, ramp = plots.moving_mean(time, 3 * time, 400e-12)
    assert np.allclose(ramp, 3 * ramp_centres, atol=3e-12)


def test_moving_mean_too_short():
    with pytest.raises(ValueError):
        plots.moving_mean(np.array([0, 100e-12]), np.array([0.0, 1.0]), 400e-12)


def acquire_run(tmp_path, corner, rows=None):
    folder = tmp_path / "acquire" / "spec" / "acquire" / corner
    folder.mkdir(parents=True)
    if rows is None:
        time = np.arange(0, 14e-9, 2e-12)
        acquire = ((time > 0.5e-9) & (time < 10.5e-9)) * 1.2
        tout = 0.8 + 0.003 * (np.floor(time / 200e-12) % 2)
        ref = 0.8015 - 0.01 * np.exp(-time / 2e-9)
        rows = [f"{t:g} {a:g} {t:g} {b:g} {t:g} {c:g}" for t, a, b, c in zip(time, tout, ref, acquire)]
    (folder / "burst_0ps.txt").write_text("\n".join(rows) + "\n")
    (folder / "command.log").write_text("step_mv = 6.5\nerror_steps = 0.016\n")
    (folder / "cells.spice").write_text("* tia, extracted by Magic\n")
    return folder


def test_acquire_plot(tmp_path):
    for corner in plots.ACQUIRE_CORNERS:
        acquire_run(tmp_path, corner)
    target = tmp_path / "acquire.png"
    plots.plot_acquire(str(tmp_path), str(target))
    assert 0 < target.stat().st_size < 100_000


def test_acquire_plot_garbled(tmp_path):
    for corner in plots.ACQUIRE_CORNERS:
        acquire_run(tmp_path, corner, rows=["0 0.8 0 0.8", "1e-9 0.8 1e-9 0.8"])
    with pytest.raises(ValueError):
        plots.plot_acquire(str(tmp_path), str(tmp_path / "acquire.png"))
