import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plot_comparator  # noqa: E402

CASES = Path(__file__).parent / "cases"


def runs_with(tmp_path, corner, text):
    folder = tmp_path / "spec" / "comparator" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    return tmp_path


def test_reads_the_three_delays_in_order(tmp_path, monkeypatch):
    folder = tmp_path / "spec" / "comparator" / "ss_cold"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "comparator_log" / "run.log", folder / "run.log")
    monkeypatch.setattr(plot_comparator, "RUNS", tmp_path)
    # The first value of a name counts; a later rerun's 'failed' line must not replace it.
    assert plot_comparator.figures("ss_cold") == [1.69852, 1.426, 1.21751]


def test_missing_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plot_comparator, "RUNS", runs_with(tmp_path, "tt", "delay_ns = 1.2\ndelay_10mv_ns = 1.1\n"))
    with pytest.raises(SystemExit, match="delay_100mv_ns"):
        plot_comparator.figures("tt")


def test_garbled_value_fails(tmp_path, monkeypatch):
    text = "delay_ns = 1.2x\ndelay_10mv_ns = 1.1\ndelay_100mv_ns = 0.9\n"
    monkeypatch.setattr(plot_comparator, "RUNS", runs_with(tmp_path, "tt", text))
    with pytest.raises(SystemExit, match="delay_ns"):
        plot_comparator.figures("tt")


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plot_comparator, "RUNS", tmp_path)
    with pytest.raises(SystemExit, match="no run"):
        plot_comparator.figures("ff_hot")
