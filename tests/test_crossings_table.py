import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings_table  # noqa: E402

CASE = Path("tests/cases/crossings")


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # The configuration's include is relative to the project's root, as signoff reads it
    monkeypatch.chdir(ROOT)


def rows_of(lines):
    return {cells[3]: cells for cells in ([cell.strip() for cell in line.split("|")] for line in lines[2:])}


def test_known_table():
    lines, missed = crossings_table.table(CASE / "config.toml", CASE / "runs", ["stability"], ["slow_hot"])
    found = rows_of(lines)
    # opamp_pm holds everywhere and is missed; opamp_ugf holds at ss_cold only, so it is marked, not counted
    assert missed == 1
    assert found["opamp_pm"][4:8] == ["50.2", "deg", "at least 55", "missed"]
    assert found["opamp_ugf"][7] == "missed (the row holds at ss_cold only)"
    assert found["opamp_pair_headroom"][4] == "0.53847"
    assert found["opamp_pair_headroom"][7] == "met"
    # recorded figures, read from the run's log; those of rows appear once
    assert found["offset_mv"][4:8] == ["0.41", "", "", "recorded"]
    assert found["cm_pm_deg"][4] == "74.343"
    assert "pm_deg" not in found and "ugf_mhz" not in found and "pair_vds_margin_v" not in found


def copy_case(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASE / "runs", runs)
    return runs


def test_garbled_verdict_fails(tmp_path):
    runs = copy_case(tmp_path)
    shutil.copy(CASE / "garbled.log", runs / "stability.slow_hot.log")
    with pytest.raises(crossings_table.TableError, match="unread verdict"):
        crossings_table.table(CASE / "config.toml", runs, ["stability"], ["slow_hot"])


def test_missing_run_fails(tmp_path):
    with pytest.raises(crossings_table.TableError, match="not run"):
        crossings_table.table(CASE / "config.toml", CASE / "runs", ["stability"], ["fast_cold"])


def test_unfinished_run_fails(tmp_path):
    runs = copy_case(tmp_path)
    log = runs / "stability.slow_hot.log"
    log.write_text(log.read_text().replace("signoff sim exit 1\n", ""))
    with pytest.raises(crossings_table.TableError, match="did not end"):
        crossings_table.table(CASE / "config.toml", runs, ["stability"], ["slow_hot"])


def test_missing_figure_fails(tmp_path):
    runs = copy_case(tmp_path)
    log = runs / "stability.slow_hot" / "spec" / "stability" / "slow_hot" / "run.log"
    log.write_text(log.read_text().replace("offset_mv = 4.1e-01\n", ""))
    with pytest.raises(crossings_table.TableError, match="offset_mv not printed"):
        crossings_table.table(CASE / "config.toml", runs, ["stability"], ["slow_hot"])


def test_main_fails_on_missing_config(tmp_path, capsys):
    assert crossings_table.main([str(tmp_path / "none.toml"), str(CASE / "runs"), "--benches", "stability",
                                 "--crossings", "slow_hot"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_mismatch_samples_in_order(tmp_path):
    import mismatch_table
    lines = mismatch_table.table(Path("tests/cases/mismatch/runs.log"), Path("tests/cases/mismatch/runs"), "stability", "tt", 2)
    header = [cell.strip() for cell in lines[0].split("|")]
    column = header.index("pm_deg")
    assert [line.split("|")[column].strip() for line in lines[2:]] == ["74.225", "77.379", "73.215"]
    assert [line.split("|")[header.index("offset_mv")].strip() for line in lines[2:]] == ["0", "-1.675", "1.823"]
    with pytest.raises(crossings_table.TableError, match="no such run"):
        mismatch_table.table(Path("tests/cases/mismatch/runs.log"), Path("tests/cases/mismatch/runs"), "stability", "tt", 3)
    unfinished = tmp_path / "runs.log"
    unfinished.write_text(Path("tests/cases/mismatch/runs.log").read_text().replace("signoff sim exit 0\n", ""))
    with pytest.raises(crossings_table.TableError, match="did not end"):
        mismatch_table.table(unfinished, Path("tests/cases/mismatch/runs"), "stability", "tt", 2)
