import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import decisions  # noqa: E402
from spectrum import MeasurementError  # noqa: E402

CASES = Path(__file__).parent / "cases"
PERIOD = 31.25e-9
VDD = 1.8


def run_file(path, inputs, decided, steps=40, done_at=2):
    """A wrdata file: clock rising at (m + 0.5) T, done rising at done_at + 0.1 periods; the k-th edge
    after done (m = done_at + k) sees inputs[k], held from m T to (m + 1) T, and its decision
    decided[k] stands from 0.2 T after that edge to 0.2 T after the next."""
    count = len(inputs)
    time = np.arange(int((done_at + count + 0.3) * steps)) * PERIOD / steps
    periods = time / PERIOD
    clk = np.where(periods % 1.0 >= 0.5, VDD, 0.0)
    vin = np.asarray(inputs)[np.clip(np.floor(periods).astype(int) - done_at, 0, count - 1)]
    dec = VDD * np.asarray(decided)[np.clip(np.floor(periods - 0.7).astype(int) - done_at, 0, count - 1)]
    done = np.where(periods >= done_at + 0.1, VDD, 0.0)
    np.savetxt(path, np.column_stack([time, clk, 0.9 + vin / 2, 0.9 - vin / 2, dec, done]))
    return path


def test_clean_decisions_split_the_inputs(tmp_path):
    # Threshold at +2 mV (an offset): inputs -3 .. +5 mV in 1 mV steps, decided cleanly
    inputs = [v * 1e-3 for v in (-3, 5, -1, 3, 1, 4, -2, 2.5, 0, 1.5)]
    decided = [int(v > 2e-3) for v in inputs]
    found = decisions.figures(*decisions.decisions_of_run(run_file(tmp_path / "q.txt", inputs, decided), VDD))
    assert found["decisions"] == 10
    # highest decided 0 is 1.5 mV, lowest decided 1 is 2.5 mV
    assert found["decision_overlap_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert found["decisions_mixed"] == 0
    assert found["wrong_sign_max_mv"] == pytest.approx(1.5, abs=1e-6)


def test_mixed_band_is_measured(tmp_path):
    inputs = [v * 1e-3 for v in (-20, 20, -8, 8, -3, 3, 11, -11)]
    decided = [0, 1, 1, 0, 0, 1, 1, 0]  # -8 mV decided 1 and +8 mV decided 0
    found = decisions.figures(*decisions.decisions_of_run(run_file(tmp_path / "q.txt", inputs, decided), VDD))
    assert found["decision_overlap_mv"] == pytest.approx(16.0, abs=1e-6)
    assert found["decisions_mixed"] == 4
    assert found["wrong_sign_max_mv"] == pytest.approx(8.0, abs=1e-6)


def test_swapped_decisions_are_caught(tmp_path):
    inputs = [v * 1e-3 for v in (-20, 20, -8, 8, -3, 3)]
    decided = [int(v < 0) for v in inputs]
    found = decisions.figures(*decisions.decisions_of_run(run_file(tmp_path / "q.txt", inputs, decided), VDD))
    assert found["decision_overlap_mv"] == pytest.approx(40.0, abs=1e-6)
    assert found["wrong_sign_max_mv"] == pytest.approx(20.0, abs=1e-6)


def test_one_sided_decisions_fail(tmp_path):
    inputs = [v * 1e-3 for v in (1, 2, 3, 4)]
    with pytest.raises(MeasurementError):
        decisions.figures(*decisions.decisions_of_run(run_file(tmp_path / "q.txt", inputs, [1, 1, 1, 1]), VDD))


def test_missing_and_garbled_files_fail(tmp_path):
    assert decisions.main(["--file", str(tmp_path / "none.txt"), "--vdd", "1.8"]) == 1
    assert decisions.main(["--file", str(CASES / "quantizer_garbled.txt"), "--vdd", "1.8"]) == 1
    assert decisions.main(["--file", str(CASES / "quantizer_garbled.txt")]) == 1
