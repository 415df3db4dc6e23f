import importlib.util
import shutil
from pathlib import Path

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
