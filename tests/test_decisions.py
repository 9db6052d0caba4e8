import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decisions  # noqa: E402
import modulator_post  # noqa: E402
from spectrum import MeasurementError  # noqa: E402

CASES = Path(__file__).parent / "cases"
PERIOD = 31.25e-9
VDD = 1.8


def record(inputs, bits, steps=40, done_edge=3):
    """Columns of the two wrdata files for clock edges crossing vdd/2 at (n + 0.5) T with 100 ps ramps:
    qp - qn holds inputs[n] from 0.2 T before edge n up to it, and a decoy of opposite sign from
    10 ps after it, and out takes bits[n] at 0.7 T after edge n. done rises a quarter period
    before edge done_edge."""
    count = len(inputs)
    edges = (np.arange(count) + 0.5) * PERIOD
    near = np.concatenate([edges + offset for offset in (-60e-12, -50e-12, -10e-12, 10e-12, 50e-12, 60e-12)])
    time = np.union1d(np.arange((count + 1) * steps + 1) * PERIOD / steps, near)
    phase = (time / PERIOD) % 1.0
    clk = np.where(phase >= 0.5, VDD * np.clip((phase - 0.5) * PERIOD / 100e-12 + 0.5, 0, 1),
                   VDD * np.clip(0.5 - phase * PERIOD / 100e-12, 0, 1))
    # Edge that each time point precedes by up to 0.2 T, else the last one.
    index = np.floor(time / PERIOD - 0.5).astype(int)
    ahead = (index + 1.5) * PERIOD - time <= 0.2 * PERIOD
    owner = np.clip(np.where(ahead, index + 1, index), 0, count - 1)
    values = np.asarray(inputs, dtype=float)
    quant = np.where(ahead, values[owner], -values[owner] - 0.03)
    out = np.zeros_like(time)
    for index, bit in enumerate(bits):
        out[time >= edges[index] + 0.7 * PERIOD] = VDD * bit
    done = np.where(time > (done_edge + 0.25) * PERIOD, VDD, 0.0)
    return time, clk, out, done, quant


def write(tmp_path, columns):
    time, clk, out, done, quant = columns
    out_path, quant_path = tmp_path / "out.txt", tmp_path / "quant.txt"
    np.savetxt(out_path, np.column_stack([time, clk, out, done]))
    np.savetxt(quant_path, np.column_stack([time, quant]))
    return out_path, quant_path


def figures(printed):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines()}


def run(tmp_path, capsys, columns):
    out_path, quant_path = write(tmp_path, columns)
    assert decisions.main(["--out", str(out_path), "--quant", str(quant_path), "--vdd", str(VDD)]) == 0
    return figures(capsys.readouterr().out)


def test_known_threshold_and_wrong_decisions(tmp_path, capsys):
    # Inputs on a 1 mV grid from -40 to +40 mV decided at +5 mV, with three planted errors
    # beyond 2 mV (at -30, +12 and +25 mV) and one inside it (-1 mV decided high).
    rng = np.random.default_rng(3)
    inputs = rng.permutation(np.arange(-40, 41) * 1e-3)
    bits = (inputs > 5e-3).astype(int)
    for planted in (-30e-3, -1e-3, 12e-3, 25e-3):
        bits[np.isclose(inputs, planted)] ^= 1
    values = run(tmp_path, capsys, record(inputs, bits, done_edge=-1))
    assert values["quantizer_decisions"] == 81
    # Threshold between +5 and +6 mV; a factor of 2 on the input gives 2.75 or 11.
    assert values["quantizer_threshold_mv"] == pytest.approx(5.5, abs=0.3)
    assert values["quantizer_inconsistent"] == 4
    # Against the sign: 3, 4 and 5 mV decided low, the planted -30 mV decided high, and +12 and
    # +25 mV decided low; -1 mV lies inside the margin.
    assert values["quantizer_wrong_decisions"] == 6
    assert values["quantizer_worst_wrong_mv"] == pytest.approx(30, abs=1e-6)


def test_right_decisions_give_no_wrong_one(tmp_path, capsys):
    inputs = np.linspace(-20e-3, 20e-3, 41) + 0.25e-3
    inputs = np.random.default_rng(5).permutation(inputs)
    values = run(tmp_path, capsys, record(inputs, (inputs > 0).astype(int), done_edge=-1))
    assert values["quantizer_wrong_decisions"] == 0
    assert values["quantizer_inconsistent"] == 0
    assert abs(values["quantizer_threshold_mv"]) < 0.6


def test_swapped_sign_is_seen(tmp_path, capsys):
    # Decisions of the opposite sign: every input beyond the margin is wrong, and no threshold fits.
    inputs = np.random.default_rng(9).permutation(np.linspace(-20e-3, 20e-3, 40))
    bits = inputs < 0
    assert decisions.wrong_decisions(inputs, bits)[0] == np.count_nonzero(np.abs(inputs) > 2e-3)
    out_path, quant_path = write(tmp_path, record(inputs, bits.astype(int), done_edge=-1))
    assert decisions.main(["--out", str(out_path), "--quant", str(quant_path), "--vdd", "1.8"]) == 1


def test_each_decision_is_paired_with_its_own_edge(tmp_path):
    # The decoy between edges has the opposite sign, so reading the input after the edge, or the
    # bit of the next or last edge, gives other inputs and decisions.
    rng = np.random.default_rng(11)
    inputs = rng.choice([-1, 1], 60) * rng.uniform(5e-3, 30e-3, 60)
    out_path, quant_path = write(tmp_path, record(inputs, (inputs > 0).astype(int), done_edge=-1))
    read, decided = decisions.decisions_of_run(out_path, quant_path, VDD)
    assert np.allclose(read, inputs, rtol=0, atol=1e-9)
    assert np.array_equal(decided, inputs > 0)


def test_only_edges_after_done_count(tmp_path, capsys):
    inputs = np.linspace(-20e-3, 20e-3, 40)
    bits = (inputs > 0).astype(int)
    bits[:10] ^= 1  # wrong before done only
    values = run(tmp_path, capsys, record(inputs, bits, done_edge=10))
    assert values["quantizer_decisions"] == 30  # edges 10 to 39
    assert values["quantizer_wrong_decisions"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_wrong_input_in_both_orders(tmp_path, capsys, order):
    # -16.9 mV and +10.8 mV decided wrong, the larger first or last along the record.
    inputs = np.linspace(-20e-3, 20e-3, 40)
    bits = (inputs > 0).astype(int)
    bits[[3, 30]] ^= 1
    values = run(tmp_path, capsys, record(inputs[::order], bits[::order], done_edge=-1))
    assert values["quantizer_wrong_decisions"] == 2
    assert values["quantizer_worst_wrong_mv"] == pytest.approx(1e3 * abs(inputs[3]), abs=1e-3)


def test_threshold_of_unequal_sides_in_both_orders():
    # One planted error on either side of a 0 mV threshold moves nothing, whichever comes first.
    inputs = np.linspace(-10e-3, 10e-3, 21)
    for flipped in ([2, 15], [15, 2]):
        bits = inputs > 0
        bits[flipped[0]] = ~bits[flipped[0]]
        level, inconsistent = decisions.threshold(inputs, bits)
        assert abs(level) <= 1e-3
        assert inconsistent == 1


def test_same_decisions_everywhere_fail():
    with pytest.raises(MeasurementError):
        decisions.threshold([1e-3, 2e-3, 3e-3], [True, True, True])


def test_bit_between_rails_fails(tmp_path):
    inputs = np.linspace(-20e-3, 20e-3, 40)
    columns = list(record(inputs, (inputs > 0).astype(int), done_edge=-1))
    columns[2] = np.where(columns[0] > 20 * PERIOD, VDD / 2, columns[2])
    out_path, quant_path = write(tmp_path, columns)
    with pytest.raises(MeasurementError):
        decisions.decisions_of_run(out_path, quant_path, VDD)


def test_missing_garbled_and_mismatched_files_fail(tmp_path, capsys):
    inputs = np.linspace(-20e-3, 20e-3, 40)
    out_path, quant_path = write(tmp_path, record(inputs, (inputs > 0).astype(int), done_edge=-1))
    absent = tmp_path / "absent.txt"
    for pair in ((absent, quant_path), (out_path, absent), (out_path, CASES / "quant_garbled.txt")):
        assert decisions.main(["--out", str(pair[0]), "--quant", str(pair[1]), "--vdd", "1.8"]) == 1
    shifted = tmp_path / "shifted.txt"
    time, quant = np.loadtxt(quant_path).T
    np.savetxt(shifted, np.column_stack([time + 1e-12, quant]))
    assert decisions.main(["--out", str(out_path), "--quant", str(shifted), "--vdd", "1.8"]) == 1
    assert decisions.main(["--out", str(out_path), "--quant", str(quant_path)]) == 1
    assert "quantizer_threshold_mv" not in capsys.readouterr().out


def test_post_fails_when_either_part_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert modulator_post.main() == 1
