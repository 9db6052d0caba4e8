import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import calibration  # noqa: E402
import calibration_measure as measure  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_clean_log_has_no_errors():
    assert measure.log_errors((CASES / "ngspice_clean.log").read_text()) == []


def test_second_cosim_session_is_an_error():
    found = measure.log_errors((CASES / "ngspice_cosim_rerun.log").read_text())
    assert len(found) == 2


@pytest.mark.parametrize("line", [
    "Error: no such vector outp",
    "Fatal error: detected during BSIM4v5.5.0 parameter checking for",
    "tran simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-07",
])
def test_error_lines(line):
    assert measure.log_errors(f"ok\n{line}\nok\n") == [line]


def test_ac_runs_bracket_the_code():
    control = calibration.ac_control(13, 1.8)
    assert [int(word[len("resonance_code"):-len(".txt")]) for word in control.split() if word.startswith("resonance_code")] == [12, 13, 14]
    # code 13 is 01101: t0 high, t1 low
    first = control.split("ac dec")[1]
    assert "alter vlt0 dc = 1.8" in first and "alter vlt1 dc = 0.0" in first and "alter vlt4 dc = 0.0" in first


@pytest.mark.parametrize("code, runs", [(0, [0, 1, 12]), (31, [12, 30, 31]), (11, [10, 11, 12])])
def test_ac_runs_stay_in_range(code, runs):
    control = calibration.ac_control(code, 1.7)
    assert [int(word[len("resonance_code"):-len(".txt")]) for word in control.split() if word.startswith("resonance_code")] == runs


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]:
        monkeypatch.delenv(name, raising=False)
    assert calibration.main() == 1
    assert "not set" in capsys.readouterr().err


def test_missing_cosim_build_fails(tmp_path, monkeypatch, capsys):
    root = tmp_path / "project"
    (root / "levels").mkdir(parents=True)
    (root / "levels" / "calibration.spice").write_text("* level\n")
    (root / "levels" / "loopfilter.spice").write_text("* level\n")
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(calibration.BenchError, match="make cosim"):
        calibration.levels(root, folder)
