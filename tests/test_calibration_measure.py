import cmath
import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import calibration_measure as post  # noqa: E402

CASES = Path(__file__).parent / "cases"


def sweep(f0, path, q=40.0, fx=500e3, start=150e3, stop=550e3, per_decade=4000):
    """Writes H(s) = -10 (1 + s/wx) / (1 + s/(w0 Q) + s^2/w0^2) as wrdata does."""
    count = int(per_decade * math.log10(stop / start)) + 1
    lines = []
    for k in range(count):
        f = start * 10 ** (k / per_decade)
        s = 2j * math.pi * f
        w0 = 2 * math.pi * f0
        h = -10 * (1 + s / (2 * math.pi * fx)) / (1 + s / (w0 * q) + (s / w0) ** 2)
        lines.append(f" {f:.8e} {h.real:.8e} {h.imag:.8e} ")
    Path(path).write_text("\n".join(lines) + "\n")


def trials_file(path, replica, supply=1.8, done=True, undecided=None, flip=None):
    """Writes the search transient of an ideal replica that reaches vth at code `replica`.

    Rows are 1 ns apart and 10 ps either side of every clock edge, as ngspice steps
    through edges: time, cal_clk, charge, cap, vth, t4..t0, done, rst_n, vdd. The
    search keeps a bit while v(cap) > v(vth), except in trial `flip` (0 is the first).
    """
    period = 31.25e-9
    unit, base, resistance = 56.5e-15, 1.84e-12, 250e3
    charge_time = 16 * period
    threshold = supply * (1 - math.exp(-charge_time / (resistance * (base + replica * unit))))
    released = 2 * period
    events = []  # (start, end, what) in clocks after release
    result, bit = 0, 16
    t = 2  # settling clocks
    trial_codes = []
    while bit:
        trial = result | bit
        trial_codes.append((t, t + 19, trial))
        tau = resistance * (base + trial * unit)
        if (supply * (1 - math.exp(-charge_time / tau)) > threshold) != (len(trial_codes) - 1 == flip):
            result = trial
        bit >>= 1
        t += 19
    finish = t
    stop = released + (finish + 6) * period
    times = {n * 1e-9 for n in range(int(stop / 1e-9) + 1)}
    for edge in range(-2, finish + 7):
        for offset in (-10e-12, 10e-12):
            times.add(released + edge * period + offset)
    rows = []
    for time in sorted(t for t in times if 0 <= t <= stop):
        clock = (time - released) / period
        cal_clk = charge = cap = 0.0
        code = 0
        for start, end, trial in trial_codes:
            if start <= clock < end:
                code = trial
                local = clock - start
                tau = resistance * (base + trial * unit)
                if 2 <= local < 18:
                    charge = supply
                    cap = supply * (1 - math.exp(-(local - 2) * period / tau))
                elif 18 <= local < 19:
                    cap = supply * (1 - math.exp(-charge_time / tau))
                    cal_clk = supply if local < 18.5 else 0.0
        if 0 <= clock < 2 and clock % 1 < 0.5:
            cal_clk = supply
        finished = clock >= finish
        if finished:
            code = result
        bits = [supply * ((code >> k) & 1) for k in (4, 3, 2, 1, 0)]
        if undecided is not None and finished:
            bits[undecided] = 0.5 * supply
        done_level = supply if (finished and done) else 0.0
        rst_n = supply if time >= released else 0.0
        values = [time, cal_clk, charge, cap, threshold] + bits + [done_level, rst_n, supply]
        rows.append(" ".join(f"{v:.8e}" for v in values))
    Path(path).write_text("\n".join(rows) + "\n")
    return result


def loop_f0(code, ideal):
    """f0 of a loop whose capacitance is base + code*unit, on target at code `ideal`."""
    unit = 0.0222
    return post.F0_TARGET_HZ * (0.734 + ideal * unit) / (0.734 + code * unit)


def run_folder(tmp_path, found, ideal):
    """A run folder whose replica crosses vth just under found + 1."""
    assert trials_file(tmp_path / "trials.txt", found + 0.98) == found
    for run in {found - 1, found, found + 1, 12}:
        if 0 <= run <= 31:
            sweep(loop_f0(run, ideal), tmp_path / f"resonance_code{run}.txt")
    return tmp_path


# RESONANCE
@pytest.mark.parametrize("f0", [288.7e3, 201.37e3, 377.01e3])
@pytest.mark.parametrize("q", [15.0, 200.0])
def test_resonance_known_answer(tmp_path, f0, q):
    sweep(f0, tmp_path / "h.txt", q=q)
    assert post.resonance(tmp_path / "h.txt") == pytest.approx(f0, rel=1e-3)


def test_resonance_coarse_sweep_interpolates(tmp_path):
    # 400 points a decade are 0.58% apart; the parabola still lands within 0.1%
    sweep(293.3e3, tmp_path / "h.txt", q=40.0, per_decade=400)
    assert post.resonance(tmp_path / "h.txt") == pytest.approx(293.3e3, rel=1e-3)


def test_resonance_peak_outside_sweep_fails(tmp_path):
    sweep(600e3, tmp_path / "h.txt")
    with pytest.raises(post.MeasurementError, match="end"):
        post.resonance(tmp_path / "h.txt")


def test_resonance_missing_and_garbled(tmp_path):
    with pytest.raises(post.MeasurementError, match="missing"):
        post.resonance(tmp_path / "absent.txt")
    with pytest.raises(post.MeasurementError, match="columns"):
        post.resonance(CASES / "resonance_garbled.txt")


# SEARCH
@pytest.mark.parametrize("replica, code", [(22.4, 22), (22.6, 22), (9.01, 9), (0.5, 0), (31.7, 31)])
def test_search_known_answer(tmp_path, replica, code):
    # 22 is 10110, so a swapped bit order would read 13
    assert trials_file(tmp_path / "trials.txt", replica) == code
    search = post.read_trials(tmp_path / "trials.txt")
    assert search["code"] == code
    assert [d[0] for d in search["decisions"]][0] == 16
    assert post.replica_code(search["decisions"]) == pytest.approx(replica, abs=0.01)
    assert search["search_us"] == pytest.approx((2 + 5 * 19) * 31.25e-3, abs=0.002)


def test_search_decisions_follow_their_inputs(tmp_path):
    # Replica at 12.3: trial codes 16, 8, 12, 14, 13, of which 8 and 12 are kept. The inputs
    # are v(cap) - vth just before each deciding edge.
    trials_file(tmp_path / "trials.txt", 12.3)
    search = post.read_trials(tmp_path / "trials.txt")
    assert search["decided"] == [False, True, True, False, False]
    assert [value > 0 for value in search["inputs"]] == search["decided"]
    figures = post.decision_figures(search["inputs"], search["decided"])
    assert figures["decisions_wrong"] == 0
    # The trials' own v(cap) - vth, from the file's RC: the nearest is code 12, 0.3 of a step away.
    level = lambda code: 1.8 * (1 - math.exp(-16 * 31.25e-9 / (250e3 * (1.84e-12 + code * 56.5e-15))))
    expected = [level(code) - level(12.3) for code in (16, 8, 12, 14, 13)]
    assert search["inputs"] == pytest.approx(expected, abs=1e-4)  # still charging 20 ps before the edge
    assert figures["decision_input_min_mv"] == pytest.approx(1e3 * abs(expected[2]), abs=0.1)


@pytest.mark.parametrize("flip", [0, 3])
def test_search_wrong_decision_is_counted(tmp_path, flip):
    trials_file(tmp_path / "trials.txt", 12.3, flip=flip)
    search = post.read_trials(tmp_path / "trials.txt")
    assert post.decision_figures(search["inputs"], search["decided"])["decisions_wrong"] == 1


@pytest.mark.parametrize("inputs", [[5e-3, -1e-3, 40e-3], [40e-3, -1e-3, 5e-3]])
def test_decision_figures_in_both_orders(inputs):
    # -1 mV decided high lies inside the margin; 5 mV decided low does not.
    decided = [value == 40e-3 or value == -1e-3 for value in inputs]
    figures = post.decision_figures(inputs, decided)
    assert figures["decisions_wrong"] == 1
    assert figures["decision_input_min_mv"] == pytest.approx(1.0)


def test_search_undecided_bit_fails(tmp_path):
    trials_file(tmp_path / "trials.txt", 12.3, undecided=2)
    with pytest.raises(post.MeasurementError, match="t2"):
        post.read_trials(tmp_path / "trials.txt")


def test_search_without_done_fails(tmp_path):
    trials_file(tmp_path / "trials.txt", 12.3, done=False)
    with pytest.raises(post.MeasurementError, match="done"):
        post.read_trials(tmp_path / "trials.txt")


def test_search_garbled_fails():
    with pytest.raises(post.MeasurementError, match="not a number"):
        post.read_trials(CASES / "trials_garbled.txt")


def test_search_missing_fails(tmp_path):
    with pytest.raises(post.MeasurementError, match="missing"):
        post.read_trials(tmp_path / "trials.txt")


# FIGURES
def test_figures_nearest_code(tmp_path):
    result = post.figures(run_folder(tmp_path, 12, 12.3))
    assert result["code"] == 12
    assert result["nearest_code_error"] == 0
    assert result["ideal_code"] == pytest.approx(12.3, abs=0.01)
    assert result["replica_offset_lsb"] == pytest.approx(12.98 - 12.3, abs=0.02)
    assert result["f0_error_pct"] == pytest.approx(100 * (loop_f0(12, 12.3) / 288.7e3 - 1), abs=0.05)
    assert result["f0_minus_khz"] > result["f0_khz"] > result["f0_plus_khz"]


@pytest.mark.parametrize("found, ideal, error", [(13, 12.3, 1), (11, 12.3, -1), (12, 12.7, -1), (13, 12.7, 0)])
def test_figures_off_by_one_in_both_directions(tmp_path, found, ideal, error):
    result = post.figures(run_folder(tmp_path, found, ideal))
    assert result["nearest_code_error"] == error


def test_figures_untrimmed_at_code_12(tmp_path):
    result = post.figures(run_folder(tmp_path, 3, 2.8))
    assert result["f0_error_untrimmed_pct"] == pytest.approx(100 * (loop_f0(12, 2.8) / 288.7e3 - 1), abs=0.05)
    assert result["f0_error_untrimmed_pct"] < -10


def test_figures_at_the_end_of_the_range(tmp_path):
    result = post.figures(run_folder(tmp_path, 0, -0.2))
    assert "f0_minus_khz" not in result
    assert result["nearest_code_error"] == 0


def test_missing_sweep_fails(tmp_path):
    run_folder(tmp_path, 12, 12.0)
    (tmp_path / "resonance_code13.txt").unlink()
    with pytest.raises(post.MeasurementError, match="resonance_code13.txt: missing"):
        post.figures(tmp_path)
