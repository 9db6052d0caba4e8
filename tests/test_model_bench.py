import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import model_measure as measure  # noqa: E402
import resonance_bench  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model_bench"
SUPPLY = 1.8
PERIOD = 31.25e-9
FIRST = 5.05e-9


# SYNTHETIC TRANSIENTS

def clock(time, first=FIRST, period=PERIOD, supply=SUPPLY, edge=100e-12):
    """A clock that rises through half the supply at first + k periods and falls half a period later."""
    phase = np.mod(time - first + edge / 2, period)
    high = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    return supply * np.where(time < first - edge / 2, 0.0, high)


def ramp_record(up_threshold, down_threshold, step=0.08e-3, hold=8, edges=100, top=4e-3):
    """Time, clk, decision and input of an upward then downward ramp around two thresholds: each
    decision is taken at its rising edge and held until the next."""
    time = np.arange(0, FIRST + (hold + 2 * edges + 2) * PERIOD, 25e-12)
    k = (time - FIRST) / PERIOD
    vin = np.where(k < hold, -top, np.where(k < hold + edges, -top + step * (k - hold),
                                            top - step * (k - hold - edges)))
    vin = np.maximum(vin, -top)
    q = held_decisions(time, vin, hold + 2 * edges + 2, hold + edges, up_threshold, down_threshold)
    return time, clock(time), q, vin


def held_decisions(time, vin, count, top, up_threshold, down_threshold):
    """The decision of a comparator at each of the first `count` rising edges, against up_threshold
    up to edge `top` and down_threshold after it, held from 1 ns after its edge until the next."""
    q = np.zeros_like(time)
    for n in range(count):
        at = FIRST + n * PERIOD
        value = np.interp(at - measure.LEAD_S, time, vin)
        q[time >= at + 1e-9] = SUPPLY * int(value > (up_threshold if n <= top else down_threshold))
    return q


def ramp_thresholds(up_threshold, down_threshold, hold=8, edges=100):
    time, clk, q, vin = ramp_record(up_threshold, down_threshold, hold=hold, edges=edges)
    _, inputs, decided = measure.edge_decisions(time, clk, vin, q, SUPPLY, PERIOD)
    top = hold + edges
    return measure.offset_hysteresis(inputs[hold:top + 1], decided[hold:top + 1],
                                     inputs[top:top + edges + 1], decided[top:top + edges + 1])


# COMPARATOR THRESHOLDS

@pytest.mark.parametrize("up, down", [(0.5e-3, -0.3e-3), (-0.3e-3, 0.5e-3)])
def test_offset_and_hysteresis_both_orders(up, down):
    offset, hysteresis = ramp_thresholds(up, down)
    # One ramp step is 0.08 mV, so each threshold lies within half a step.
    assert offset == pytest.approx((up + down) / 2, abs=0.04e-3)
    assert hysteresis == pytest.approx((up - down) / 2, abs=0.04e-3)
    assert (hysteresis > 0) == (up > down)


def test_offset_of_one_sign():
    offset, hysteresis = ramp_thresholds(1.2e-3, 1.0e-3)
    assert offset == pytest.approx(1.1e-3, abs=0.04e-3)
    assert hysteresis == pytest.approx(0.1e-3, abs=0.04e-3)


def test_ramp_that_changes_twice_fails():
    inputs = np.linspace(-4e-3, 4e-3, 101)
    decided = inputs > 0
    decided[10] = True
    with pytest.raises(measure.MeasurementError, match="3 times"):
        measure.ramp_threshold(inputs, decided, True)


def test_ramp_that_never_changes_fails():
    inputs = np.linspace(4e-3, -4e-3, 101)
    with pytest.raises(measure.MeasurementError):
        measure.ramp_threshold(inputs, np.ones(101, dtype=bool), False)


def test_ramp_of_wrong_direction_fails():
    inputs = np.linspace(-4e-3, 4e-3, 101)
    with pytest.raises(measure.MeasurementError, match="monotonic"):
        measure.ramp_threshold(inputs, inputs < 0, False)


def test_wrong_decisions_count_beyond_the_margin():
    inputs = [-3e-3, -1e-3, 1e-3, 3e-3, 2.5e-3]
    decided = [True, True, False, True, False]
    assert measure.wrong_decisions(inputs, decided) == 2
    assert measure.wrong_decisions(inputs, decided, margin=0.0) == 4


def test_unresolved_decision_level_fails():
    time, clk, q, vin = ramp_record(0.0, 0.0, edges=10)
    q[(time > FIRST + 3 * PERIOD + 10e-9) & (time < FIRST + 4 * PERIOD)] = SUPPLY / 2
    with pytest.raises(measure.MeasurementError, match="logic level"):
        measure.edge_decisions(time, clk, vin, q, SUPPLY, PERIOD)


# DAC DELAY

def dac_record(rise_delay, fall_delay, bits=(0, 0, 0, 1, 0, 1, 0)):
    """Time, clk and differential DAC output that takes each bit at the falling edge after its rising
    edge, crossing zero rise_delay or fall_delay after that falling edge with a 60 ps slope."""
    time = np.arange(0, FIRST + (len(bits) + 1) * PERIOD, 5e-12)
    dac = np.full_like(time, -1.0)
    for n in range(1, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        cross = FIRST + n * PERIOD + PERIOD / 2 + (rise_delay if bits[n] else fall_delay)
        shape = np.clip((time - cross) / 60e-12, -0.5, 0.5) * 2
        after = time >= cross - 30e-12
        dac[after] = shape[after] if bits[n] else -shape[after]
    return time, clock(time), dac


@pytest.mark.parametrize("rise, fall", [(0.30e-9, 0.36e-9), (0.36e-9, 0.30e-9)])
def test_dac_delay_both_orders(rise, fall):
    time, clk, dac = dac_record(rise, fall)
    edges = measure.dac_edges(time, clk, dac, SUPPLY, PERIOD)
    assert [up for _, up in edges] == [True, False, True, False]
    delay, mean_rise, mean_fall = measure.dac_delay(edges, PERIOD)
    assert delay == pytest.approx(PERIOD / 2 + 0.33e-9, abs=2e-12)
    assert mean_rise == pytest.approx(rise, abs=2e-12)
    assert mean_fall == pytest.approx(fall, abs=2e-12)


def test_dac_delay_needs_both_directions():
    time, clk, dac = dac_record(0.3e-9, 0.3e-9, bits=(0, 0, 1, 1, 1))
    edges = measure.dac_edges(time, clk, dac, SUPPLY, PERIOD)
    with pytest.raises(measure.MeasurementError, match="both directions"):
        measure.dac_delay(edges, PERIOD)


def test_dac_edge_outside_half_a_period_fails():
    with pytest.raises(measure.MeasurementError):
        measure.dac_delay([(0.3e-9, True), (-0.1e-9, False)], PERIOD)


# MODULATOR DECK

def test_modulator_deck_of_the_project():
    timing = measure.read_modulator_input(ROOT / "benches" / "modulator.sp")
    assert timing["period_s"] == pytest.approx(31.25e-9)
    assert timing["frequency_hz"] == pytest.approx(13 / (4096 * 31.25e-9))
    assert timing["level_dbfs"] == pytest.approx(-3.0, abs=0.01)
    assert timing["edge0_s"] == pytest.approx(15.625e-9 + 50e-12)
    assert timing["phase_rad"] == pytest.approx(2 * math.pi * 101562.5 * 15.675e-9)
    assert timing["reset_start_s"] == pytest.approx(4.25 * 31.25e-9)
    assert timing["stop_s"] == pytest.approx(4300 * 31.25e-9)


def test_modulator_deck_known_values():
    timing = measure.read_modulator_input(CASES / "modulator_minimal.sp")
    assert timing["frequency_hz"] == pytest.approx(11 / (2048 * 50e-9))
    assert timing["level_dbfs"] == pytest.approx(20 * math.log10(0.5 * 1.0023))
    assert timing["edge0_s"] == pytest.approx(12.5e-9 + 100e-12)
    assert timing["reset_end_s"] == pytest.approx(151e-9)
    assert timing["stop_s"] == pytest.approx(15e-6)


@pytest.mark.parametrize("read, error, name, message", [
    (measure.read_modulator_input, measure.MeasurementError, "modulator_no_fin.sp", "no .param fin"),
    (measure.read_modulator_input, measure.MeasurementError, "modulator_garbled_param.sp", "not an expression"),
    (measure.read_modulator_input, measure.MeasurementError, "modulator_phase.sp", "sin arguments"),
    (measure.read_modulator_input, measure.MeasurementError, "modulator_same_sign.sp", "vin is not"),
    (measure.read_modulator_input, measure.MeasurementError, "no_such_deck.sp", "no such file"),
    (measure.read_modulator_input, measure.MeasurementError, "modulator_no_tstop.sp", "no .param tstop"),
    (bench.quantizer_resistors, bench.BenchError, "loopfilter_rb_garbled.spice", "positive w and l: xrb_p"),
    (bench.quantizer_resistors, bench.BenchError, "loopfilter_rb_missing.spice", "no xrb_n"),
    (bench.quantizer_resistors, bench.BenchError, "no_such_loopfilter.spice", "No such file"),
])
def test_bad_input_file_fails(read, error, name, message):
    """The modulator deck that the bench reads its input from, and the loop filter's Rq and Rb."""
    with pytest.raises(error, match=message):
        read(CASES / name)


@pytest.mark.parametrize("text, value", [("31.25n", 31.25e-9), ("{2meg/4}", 0.5e6), ("{-ain*2}", -1.0), ("1.5e-3", 1.5e-3),
                                         ("{3*period+1n}", 151e-9), ("10pF", 10e-12)])
def test_spice_expressions(text, value):
    assert measure.evaluate(text, {"ain": 0.5, "period": 50e-9}, {}) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{__import__('os')}", "{period(1)}", "{1/0}", "{vdd}"])
def test_spice_expressions_that_fail(text):
    with pytest.raises(measure.MeasurementError):
        measure.evaluate(text, {"period": 50e-9}, {})


# FIRST ANALYSED EDGE

def search_record(done_at, period=PERIOD, first=PERIOD / 2 + 50e-12, count=40):
    time = np.arange(0, first + count * period, 20e-12)
    done = np.where(time >= done_at, SUPPLY, 0.0)
    return time, clock(time, first, period), done


@pytest.mark.parametrize("done_at, settle, expected", [(10.2, 3, 14), (10.7, 3, 14), (11.2, 0, 12), (5.5, 20, 26)])
def test_first_analysed_edge(done_at, settle, expected):
    # Edge k rises at T/2 + 50 ps + k T; done rising between edges 10 and 11 leaves edge 11 the first
    # after it, and the spectrum starts settle edges later.
    first = PERIOD / 2 + 50e-12
    time, clk, done = search_record(first + done_at * PERIOD)
    assert measure.first_analysed_edge(time, clk, done, SUPPLY, PERIOD, first, settle) == expected


def test_first_analysed_edge_failures():
    first = PERIOD / 2 + 50e-12
    time, clk, done = search_record(first + 10.5 * PERIOD)
    with pytest.raises(measure.MeasurementError, match="done never rose"):
        measure.first_analysed_edge(time, clk, np.zeros_like(done), SUPPLY, PERIOD, first, 3)
    with pytest.raises(measure.MeasurementError, match="needed"):
        measure.first_analysed_edge(time, clk, done, SUPPLY, PERIOD, first, 64)
    with pytest.raises(measure.MeasurementError, match="first rising"):
        measure.first_analysed_edge(time, clk, done, SUPPLY, PERIOD, first + PERIOD, 3)
    gap = (time > first + 20.2 * PERIOD) & (time < first + 21.8 * PERIOD)
    with pytest.raises(measure.MeasurementError, match="one period apart"):
        measure.first_analysed_edge(time, np.where(gap, 0.0, clk), done, SUPPLY, PERIOD, first, 3)


# DECKS

def test_ac_control_drives_input_then_dac():
    control = bench.ac_control(11, 1.8)
    assert "alter vlt0 dc = 1.8" in control and "alter vlt2 dc = 0.0" in control and "alter vlt3 dc = 1.8" in control
    dac = control.index("alter @vdacp[acmag] = 0.5")
    assert control.index("wrdata input_fine_y.txt") < dac < control.index("wrdata dac_wide_y.txt")
    assert "alter @vinp[acmag] = 0" in control and "alter @vdacn[acphase] = 180" in control


def test_step_points_set_each_value_before_its_edge():
    points = bench.step_points(bench.DAC_STEPS_V)
    for k, value in enumerate(bench.DAC_STEPS_V):
        at = bench.edge_time(k) - measure.LEAD_S
        assert np.interp(at, [t for t, _ in points], [v for _, v in points]) == pytest.approx(value)


def test_trim_sources_hold_the_code():
    text = bench.trim_sources(19, 1.7)
    assert "vlt4 lt4s 0 1.7" in text and "vlt1 lt1s 0 1.7" in text and "vlt0 lt0s 0 1.7" in text
    assert "vlt3 lt3s 0 0" in text and "vlt2 lt2s 0 0" in text


# The model bench and its short resonance bench start alike.
MAINS = [(bench.main, "model"), (resonance_bench.main, "model_f0")]


@pytest.mark.parametrize("main, name", MAINS)
def test_missing_environment_fails(main, name, monkeypatch, capsys):
    for variable in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF"]:
        monkeypatch.delenv(variable, raising=False)
    assert main() == 1
    assert f"{name}: not set" in capsys.readouterr().err


@pytest.mark.parametrize("main, name", MAINS)
def test_missing_reference_fails(main, name, tmp_path, monkeypatch, capsys):
    for variable, value in [("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_VDD", "1.8")]:
        monkeypatch.setenv(variable, value)
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    assert main() == 1
    assert f"{name}: not set: SIGNOFF_VREF" in capsys.readouterr().err


def test_ramp_segments_are_monotonic_and_miss_zero():
    points = bench.ramp_points()
    times, values = [t for t, _ in points], [v for _, v in points]
    up, down = bench.ramp_segments()
    inputs = np.interp([bench.edge_time(k) for k in range(down.stop)], times, values)
    assert np.all(np.diff(inputs[up]) > 0) and np.all(np.diff(inputs[down]) < 0)
    assert inputs[up][0] == pytest.approx(-bench.RAMP_V) and inputs[down][-1] == pytest.approx(-bench.RAMP_V)
    assert np.min(np.abs(inputs[:down.stop])) == pytest.approx(40e-6)
    # 80 uV steps within +-0.8 mV (FINE_V, which the bench's threshold check takes), both ways, the
    # coarse steps outside it, and the ramp turning at +2.4 mV
    assert bench.FINE_V == pytest.approx(0.8e-3) and bench.FINE_STEP_V == pytest.approx(80e-6)
    for segment, sign in [(up, 1), (down, -1)]:
        ramp = inputs[segment]
        fine = ramp[np.abs(ramp) < bench.FINE_V]
        assert len(fine) == 20 and np.allclose(sign * np.diff(fine), 80e-6)
        assert np.min(np.abs(ramp[np.abs(ramp) > bench.FINE_V])) == pytest.approx(1.0e-3)
    assert max(inputs[:down.stop]) == pytest.approx(2.36e-3)
    assert bench.RAMP_EDGES == 36
    # decisions beyond the margin on both sides of zero, at both ends of the ramp
    assert np.sum(inputs[up] > measure.MARGIN_V) >= 3 and np.sum(inputs[down] < -measure.MARGIN_V) >= 3


def write_bench_ramp(folder, up_threshold, down_threshold):
    """ramp.txt as the bench's deck writes it (time, clk, decision, input, DAC), from the bench's own
    ramp points and a comparator that decides at each edge against one threshold up and one down."""
    points = bench.ramp_points()
    up, down = bench.ramp_segments()
    time = np.arange(0, bench.edge_time(down.stop) + PERIOD / 2 + 1e-9, 25e-12)
    vin = np.interp(time, [t for t, _ in points], [v for _, v in points])
    assert bench.edge_time(0) == pytest.approx(FIRST) and bench.PERIOD_S == pytest.approx(PERIOD)
    q = held_decisions(time, vin, down.stop, up.stop - 1, up_threshold, down_threshold)
    rows = np.column_stack([time, clock(time), q, vin, np.zeros_like(time)])
    np.savetxt(Path(folder) / "ramp.txt", rows, fmt="%.9e")


@pytest.mark.parametrize("up, down", [(0.25e-3, -0.1e-3), (-0.1e-3, 0.25e-3)])
def test_bench_ramp_thresholds_both_orders(tmp_path, up, down):
    write_bench_ramp(tmp_path, up, down)
    offset, hysteresis, wrong = bench.comparator_thresholds(tmp_path, SUPPLY)
    # 80 uV steps within +-0.8 mV: each threshold within half a step
    assert offset == pytest.approx((up + down) / 2, abs=0.04e-3)
    assert hysteresis == pytest.approx((up - down) / 2, abs=0.04e-3)
    assert wrong == 0


@pytest.mark.parametrize("up, down", [(1.2e-3, 0.2e-3), (0.2e-3, -1.2e-3)])
def test_bench_ramp_threshold_in_the_coarse_steps_fails(tmp_path, up, down):
    write_bench_ramp(tmp_path, up, down)
    with pytest.raises(bench.BenchError, match="outside the ramp's 80 uV steps"):
        bench.comparator_thresholds(tmp_path, SUPPLY)


def test_bench_ramp_missing_file_fails(tmp_path):
    with pytest.raises(bench.spectrum.MeasurementError, match="no such file"):
        bench.comparator_thresholds(tmp_path, SUPPLY)


# QUANTIZER RESISTORS OF THE COMPARATOR DECKS

def test_quantizer_resistors_of_the_project_reach_the_ramp_deck():
    found = bench.quantizer_resistors()
    deck = bench.transient_deck("t", "h", "n", bench.ramp_points(), 12, SUPPLY, 1e-6, "ramp.txt")
    for name, sizes in found.items():
        assert sizes in (bench.ROOT / "levels" / "loopfilter.spice").read_text().replace(" $", "\n")
        assert any(line.startswith(name + " ") and line.endswith(sizes) for line in deck.splitlines())


def test_quantizer_resistors_known_sizes():
    found = bench.quantizer_resistors(CASES / "loopfilter_rb_sizes.spice")
    assert found == {"xrq_p": "w=1 l=14.8", "xrb_p": "w=0.35 l=129.6",
                     "xrq_n": "w=1 l=14.9", "xrb_n": "w=0.35 l=130.1"}
