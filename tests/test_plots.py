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
