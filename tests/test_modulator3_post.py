import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import modulator3_post as post  # noqa: E402
import spectrum  # noqa: E402
from spectrum import MeasurementError  # noqa: E402
from test_decisions import PERIOD, VDD, figures, record  # noqa: E402

CASES = Path(__file__).parent / "cases"


def second_order_bits(count, bin_, amplitude=0.5):
    """+1/-1 stream of a discrete-time second-order modulator on a tone of bin_ over count samples."""
    n = np.arange(count)
    u = amplitude * np.sin(2 * np.pi * bin_ * n / 2048)
    x1 = x2 = 0.0
    bits = np.empty(count)
    for k in range(count):
        v = 1.0 if x2 >= 0 else -1.0
        bits[k] = v
        x1 += u[k] - v
        x2 += x1 - v
    return bits


def write_run(tmp_path, bits, pulses=(), steps=8, done_edge=3):
    """The deck's three wrdata files for a stream of +1/-1 bits, with ovl pulses of 2 clocks starting
    at the given clock edges."""
    ones = (np.asarray(bits) > 0).astype(int)
    inputs = np.where(ones == 1, 10e-3, -10e-3)
    time, clk, out, done, quant = record(inputs, ones, steps=steps, done_edge=done_edge)
    ovl = np.zeros_like(time)
    for edge in pulses:
        start = (edge + 0.5) * PERIOD + 0.3e-9
        ovl[(time >= start) & (time < start + 2 * PERIOD)] = VDD
    paths = [tmp_path / name for name in ("out.txt", "ovl.txt", "quant.txt")]
    np.savetxt(paths[0], np.column_stack([time, clk, out, done]))
    np.savetxt(paths[1], np.column_stack([time, ovl]))
    np.savetxt(paths[2], np.column_stack([time, quant]))
    return paths


def run(tmp_path, capsys, paths, clocks=2048, options=()):
    out, ovl, quant = paths
    code = post.main(["--out", str(out), "--ovl", str(ovl), "--quant", str(quant), "--vdd", str(VDD),
                      "--clocks", str(clocks), *options])
    return code, capsys.readouterr()


def test_longest_run_known_answers_both_orders():
    assert spectrum.longest_run([1, 1, 0, 0, 0, 1]) == 3
    assert spectrum.longest_run([1, 0, 0, 0, 1, 1]) == 3
    # the longest run at either end of the stream
    assert spectrum.longest_run([0] * 5 + [1, 0, 1]) == 5
    assert spectrum.longest_run([1, 0, 1] + [0] * 5) == 5
    assert spectrum.longest_run([1]) == 1
    with pytest.raises(MeasurementError):
        spectrum.longest_run([])


def test_pulses_counts_rising_edges_in_window():
    time = np.arange(100) * 1.0
    wave = np.zeros(100)
    wave[10:12] = VDD
    wave[50:52] = VDD
    assert post.pulses(time, wave, VDD, 0, 100) == 2
    assert post.pulses(time, wave, VDD, 20, 100) == 1
    assert post.pulses(time, wave, VDD, 0, 20) == 1
    assert post.pulses(time, np.zeros(100), VDD, 0, 100) == 0


def test_whole_run_figures(tmp_path, capsys):
    # 40 clocks of ones (an overload), then a second-order stream; pulses on the ovl pin at clocks
    # 20 and 38 before the measured window, and none in it.
    bits = np.concatenate([np.ones(40), second_order_bits(2100, 7)])
    code, printed = run(tmp_path, capsys, write_run(tmp_path, bits, pulses=(20, 38)))
    assert code == 0, printed.err
    values = figures(printed.out)
    last = bits[-2048:]
    assert values["longest_run"] == spectrum.longest_run(last)
    assert values["longest_run"] < 16
    assert values["ovl_pulses_before_tone"] == 2
    assert values["ovl_pulses_in_tone"] == 0
    # bin 7 of 2048 clocks at 32 MHz
    assert values["tone_khz"] == pytest.approx(7 * 32e3 / 2048 * 1e3 / 1e3, rel=1e-3)
    assert values["sndr_db"] > 40
    assert values["quantizer_wrong_decisions"] == 0


def test_window_is_the_last_clocks(tmp_path, capsys):
    # A run of 20 ones at the very end must be seen, one just before the window must not.
    stream = second_order_bits(2300, 7)
    early = stream.copy()
    early[2300 - 2048 - 25 : 2300 - 2048 - 5] = 1.0
    code, printed = run(tmp_path, capsys, write_run(tmp_path, early))
    assert code == 0, printed.err
    assert figures(printed.out)["longest_run"] < 16
    late = stream.copy()
    late[-20:] = 1.0
    code, printed = run(tmp_path, capsys, write_run(tmp_path, late))
    assert code == 0, printed.err
    assert figures(printed.out)["longest_run"] >= 20


def test_pulse_in_tone_is_counted(tmp_path, capsys):
    bits = second_order_bits(2200, 7)
    code, printed = run(tmp_path, capsys, write_run(tmp_path, bits, pulses=(2100,)))
    assert code == 0, printed.err
    values = figures(printed.out)
    assert values["ovl_pulses_in_tone"] == 1
    assert values["ovl_pulses_before_tone"] == 0


def test_too_short_run_fails(tmp_path, capsys):
    code, printed = run(tmp_path, capsys, write_run(tmp_path, second_order_bits(1000, 7)))
    assert code == 1
    assert "clocks" in printed.err


def test_missing_ovl_file_fails(tmp_path, capsys):
    paths = write_run(tmp_path, second_order_bits(2100, 7))
    paths[1].unlink()
    code, printed = run(tmp_path, capsys, paths)
    assert code == 1
    assert "ovl.txt" in printed.err


def test_garbled_ovl_file_fails(tmp_path, capsys):
    paths = write_run(tmp_path, second_order_bits(2100, 7))
    paths[1].write_text((CASES / "garbled_out.txt").read_text())
    code, printed = run(tmp_path, capsys, paths)
    assert code == 1


def test_unknown_supply_fails(tmp_path, capsys):
    out, ovl, quant = write_run(tmp_path, second_order_bits(2100, 7))
    code = post.main(["--out", str(out), "--ovl", str(ovl), "--quant", str(quant), "--vdd", "nan"])
    assert code == 1


def test_a_short_window_without_spectrum_gives_runs_pulses_and_decisions(tmp_path, capsys):
    # The overload bench's 256 clocks: a pulse in the burst before them, a run of 17 ones inside them.
    bits = np.concatenate([np.ones(40), second_order_bits(300, 7)])
    bits[-100:-83] = 1.0
    bits[-83] = -1.0
    bits[-101] = -1.0
    path = write_run(tmp_path, bits, pulses=(20,))
    code, printed = run(tmp_path, capsys, path, 256, ["--no-spectrum"])
    assert code == 0, printed.err
    values = figures(printed.out)
    assert values["longest_run"] == 17
    assert values["ovl_pulses_before_tone"] == 1 and values["ovl_pulses_in_tone"] == 0
    assert "sndr_db" not in values and "floor_band_db" not in values


def test_a_short_window_with_spectrum_fails_on_too_few_clocks(tmp_path, capsys):
    bits = second_order_bits(300, 7)
    code, printed = run(tmp_path, capsys, write_run(tmp_path, bits), 128)
    assert code == 1
