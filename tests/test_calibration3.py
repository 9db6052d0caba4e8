import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibration3  # noqa: E402
from test_calibration_measure import sweep, trials_file  # noqa: E402

TARGET = calibration3.F0_TARGET_HZ


def loop3_f0(code, ideal):
    """f0 of sdm3's resonator whose capacitance is base + code*unit, on 387.3 kHz at code `ideal`."""
    unit = 0.0222
    return TARGET * (0.734 + ideal * unit) / (0.734 + code * unit)


def folder(tmp_path, found, ideal):
    assert trials_file(tmp_path / "trials.txt", found + 0.98) == found
    for run in {found - 1, found, found + 1, 12}:
        sweep(loop3_f0(run, ideal), tmp_path / f"resonance_code{run}.txt", fx=1e9, start=250e3, stop=650e3)
    return tmp_path


@pytest.mark.parametrize("found, ideal", [(14, 14.0), (14, 14.4), (9, 8.7)])
def test_error_against_387k(tmp_path, found, ideal):
    result = calibration3.figures(folder(tmp_path, found, ideal))
    assert result["code"] == found
    expected = 100 * (loop3_f0(found, ideal) / TARGET - 1)
    assert result["f0_error_pct"] == pytest.approx(expected, abs=0.02)
    # against sdm's 288.7 kHz the same run would read +34%
    assert abs(result["f0_error_pct"]) < 2
    assert result["f0_khz"] == pytest.approx(loop3_f0(found, ideal) / 1e3, rel=2e-4)
    assert result["nearest_code_error"] == 0


def test_nearest_code_both_sides(tmp_path):
    # ideal 15.7: code 15 lies nearer than the 14 found; ideal 12.3: code 13 does
    assert calibration3.figures(folder(tmp_path, 14, 15.7))["nearest_code_error"] == -1
    assert calibration3.figures(folder(tmp_path, 14, 12.3))["nearest_code_error"] == 1


def test_missing_resonance_fails(tmp_path):
    run = folder(tmp_path, 14, 14.0)
    (run / "resonance_code15.txt").unlink()
    with pytest.raises(calibration3.measure.MeasurementError):
        calibration3.figures(run)
