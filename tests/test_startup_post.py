import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import startup_post as post  # noqa: E402
from test_decisions import PERIOD, VDD, figures, record  # noqa: E402

CASES = Path(__file__).parent / "cases"
VCM = 0.9
DONE_EDGE = 20
CLOCKS = 160


def alternating(count):
    return np.arange(count) % 2


def write_run(tmp_path, bits=None, cms=(0.020, -0.035), release=3.25, ovl_edges=(), clocks=CLOCKS, supply_end=VDD,
              code=(0, 1, 1, 0, 1), early=(-0.5, 0.3)):
    """A run's wrdata files: the supply ramps from 0 over the first 2 clocks, rst_n rises at `release`
    periods, done rises a quarter period before edge DONE_EDGE, and each op-amp's output common mode
    sits at vcm plus its entry of early until 40 clocks before the end and of cms after it."""
    bits = alternating(clocks) if bits is None else np.asarray(bits)
    inputs = np.where(bits == 1, 10e-3, -10e-3)
    time, clk, out, done, quant = record(inputs, bits, steps=16, done_edge=DONE_EDGE)
    supply = supply_end * np.clip(time / (2 * PERIOD), 0, 1)
    rst_n = np.where(time >= release * PERIOD, VDD, 0.0)
    vcm = np.full_like(time, VCM)
    late = time >= time[-1] - 40 * PERIOD
    columns = [np.where(late, VCM + offset, VCM + low) for offset, low in zip(cms, early)]
    ovl = np.zeros_like(time)
    for edge in ovl_edges:
        start = (edge + 0.5) * PERIOD + 0.3e-9
        ovl[(time >= start) & (time < start + 2 * PERIOD)] = VDD
    np.savetxt(tmp_path / "out.txt", np.column_stack([time, clk, out, done]))
    np.savetxt(tmp_path / "quant.txt", np.column_stack([time, quant]))
    np.savetxt(tmp_path / "cm.txt", np.column_stack([time, supply, vcm, rst_n, *columns]))
    np.savetxt(tmp_path / "ovl.txt", np.column_stack([time, ovl]))
    # trim lines t4 to t0: code 0 until done, then `code`
    trim = [np.where(done > VDD / 2, VDD * bit, 0.0) for bit in code]
    np.savetxt(tmp_path / "trim.txt", np.column_stack([time, *trim]))
    return time


def run(tmp_path, capsys, names=("int", "res"), ovl=True):
    argv = ["--dir", str(tmp_path), "--vdd", str(VDD), "--cm", *names] + (["--ovl"] if ovl else [])
    code = post.main(argv)
    return code, capsys.readouterr()


def test_known_figures(tmp_path, capsys):
    write_run(tmp_path, ovl_edges=(10, 60))
    code, printed = run(tmp_path, capsys)
    assert code == 0, printed.err
    values = figures(printed.out)
    # the last 32 clocks lie inside the last 40, where the common modes sit at +20 and -35 mV
    assert values["int_cm_mv"] == pytest.approx(20, abs=1e-6)
    assert values["res_cm_mv"] == pytest.approx(-35, abs=1e-6)
    # at the release the common modes are still 0.5 V low and 0.3 V high
    assert values["int_cm_release_mv"] == pytest.approx(-500, abs=1e-6)
    assert values["res_cm_release_mv"] == pytest.approx(300, abs=1e-6)
    # lowest points after the supply is up: the early dip of one, the late level of the other
    assert values["int_cm_min_mv"] == pytest.approx(-500, abs=1e-6)
    assert values["res_cm_min_mv"] == pytest.approx(-35, abs=1e-6)
    # clock means more than 0.5 V under vcm: none at -0.5 V itself nor at +0.3 V
    assert values["int_low_clocks"] == 0
    assert values["res_low_clocks"] == 0
    # periods from the supply up at 1.98 T: the one from 120.98 T holds 0.02 T of the early level,
    # whose mean lies inside the band, so both settle at the end of the 119th
    assert values["int_settle_clocks"] == 119
    assert values["res_settle_clocks"] == 119
    assert values["longest_run"] == 1
    assert values["ones_share"] == pytest.approx(0.5, abs=0.01)
    # edges 20 to 159 follow done; the last one's bit is read inside the record, but the last
    # bit's period is needed, so 139 are counted
    assert values["window_clocks"] == 139
    # the supply reaches 99% at 1.98 T; the window ends one period after edge 158, at 159.5 T
    assert values["window_end_clocks"] == pytest.approx(159.5 - 1.98, abs=0.05)
    # done rises at 20.25 T, 17 periods after the release at 3.25 T
    assert values["done_clocks"] == pytest.approx(17, abs=0.15)
    # the pulse at edge 10 comes before done, the one at edge 60 after it
    assert values["ovl_pulses"] == 1
    assert values["quantizer_wrong_decisions"] == 0
    assert values["quantizer_decisions"] >= 60
    # t4 to t0 = 01101; read from the other end it would be 22
    assert values["trim_code"] == 13


def test_one_opamp_without_ovl(tmp_path, capsys):
    write_run(tmp_path, cms=(0.0125,))
    code, printed = run(tmp_path, capsys, names=("res",), ovl=False)
    assert code == 0, printed.err
    values = figures(printed.out)
    assert values["res_cm_mv"] == pytest.approx(12.5, abs=1e-6)
    assert "ovl_pulses" not in values
    assert "int_cm_mv" not in values


def test_common_mode_columns_keep_their_names(tmp_path, capsys):
    # the same two columns named in the other order swap their figures
    write_run(tmp_path)
    code, printed = run(tmp_path, capsys, names=("res", "int"))
    assert code == 0, printed.err
    values = figures(printed.out)
    assert values["res_cm_mv"] == pytest.approx(20, abs=1e-6)
    assert values["int_cm_mv"] == pytest.approx(-35, abs=1e-6)


@pytest.mark.parametrize("start, length", [(25, 20), (CLOCKS - 21, 20), (30, 16), (CLOCKS - 17, 16)])
def test_longest_run_after_done_at_either_end(tmp_path, capsys, start, length):
    bits = alternating(CLOCKS)
    bits[start:start + length] = 1
    write_run(tmp_path, bits=bits)
    code, printed = run(tmp_path, capsys)
    assert code == 0, printed.err
    # the run may join one equal neighbour on each side
    assert figures(printed.out)["longest_run"] in (length, length + 1, length + 2)


def test_run_before_done_is_not_counted(tmp_path, capsys):
    bits = alternating(CLOCKS)
    bits[2:DONE_EDGE - 1] = 0
    write_run(tmp_path, bits=bits)
    code, printed = run(tmp_path, capsys)
    assert code == 0, printed.err
    assert figures(printed.out)["longest_run"] == 1


def test_stuck_bits_show_their_run_and_fail(tmp_path, capsys):
    # a bit stuck from before done: the run and common mode are printed, then the decisions,
    # all of one sign, find no threshold
    bits = alternating(CLOCKS)
    bits[DONE_EDGE - 2:] = 1
    write_run(tmp_path, bits=bits)
    code, printed = run(tmp_path, capsys)
    assert code == 1
    assert figures(printed.out)["longest_run"] == 139
    assert "same sign" in printed.err


@pytest.mark.parametrize("column, message", [(1, "clock"), (3, "done")])
def test_a_flat_clock_or_done_fails(tmp_path, capsys, column, message):
    """out.txt's clock (column 1) or done (column 3) held at 0 V."""
    write_run(tmp_path)
    rows = np.loadtxt(tmp_path / "out.txt")
    rows[:, column] = 0.0
    np.savetxt(tmp_path / "out.txt", rows)
    code, printed = run(tmp_path, capsys)
    assert code == 1
    assert message in printed.err


@pytest.mark.parametrize("name", ["out.txt", "quant.txt", "cm.txt", "ovl.txt", "trim.txt"])
def test_missing_file_fails(tmp_path, capsys, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    code, printed = run(tmp_path, capsys)
    assert code == 1
    assert name in printed.err


def test_garbled_column_fails(tmp_path, capsys):
    write_run(tmp_path)
    # one op-amp's five columns, the third row's common mode garbled
    shutil.copy(CASES / "startup_cm_garbled.txt", tmp_path / "cm.txt")
    code, printed = run(tmp_path, capsys, names=("res",), ovl=False)
    assert code == 1
    assert "cm.txt:3" in printed.err


def test_missing_column_fails(tmp_path, capsys):
    # two op-amps' columns read as three
    write_run(tmp_path)
    code, printed = run(tmp_path, capsys, names=("int", "res", "third"))
    assert code == 1
    assert "cm.txt" in printed.err


def test_files_of_different_runs_fail(tmp_path, capsys):
    write_run(tmp_path)
    rows = np.loadtxt(tmp_path / "cm.txt")
    np.savetxt(tmp_path / "cm.txt", rows[:-5])
    code, printed = run(tmp_path, capsys)
    assert code == 1
    assert "time points" in printed.err


def test_release_before_supply_fails(tmp_path, capsys):
    write_run(tmp_path, release=1.0)
    code, printed = run(tmp_path, capsys)
    assert code == 1
    assert "before the supply" in printed.err


def test_supply_short_of_vdd_fails(tmp_path, capsys):
    write_run(tmp_path, supply_end=0.8 * VDD)
    code, printed = run(tmp_path, capsys)
    assert code == 1
    assert "supply" in printed.err


def test_too_few_clocks_after_done_fails(tmp_path, capsys):
    write_run(tmp_path, clocks=DONE_EDGE + 55)
    code, printed = run(tmp_path, capsys)
    assert code == 1
    assert "clocks after done" in printed.err


def test_unknown_supply_fails(tmp_path, capsys):
    write_run(tmp_path)
    code = post.main(["--dir", str(tmp_path), "--vdd", "nan", "--cm", "int", "res"])
    assert code == 1
    assert "supply voltage" in capsys.readouterr().err


def test_trim_line_between_rails_fails(tmp_path, capsys):
    write_run(tmp_path)
    rows = np.loadtxt(tmp_path / "trim.txt")
    rows[-1, 3] = VDD / 2
    np.savetxt(tmp_path / "trim.txt", rows)
    code, printed = run(tmp_path, capsys)
    assert code == 1
    assert "trim line" in printed.err


def test_settled_common_mode_and_a_late_excursion(tmp_path, capsys):
    # one op-amp within the band from the start (settles at 0), the other 60 mV high until the last 40 clocks
    write_run(tmp_path, early=(0.049, 0.06))
    code, printed = run(tmp_path, capsys)
    assert code == 0, printed.err
    values = figures(printed.out)
    assert values["int_settle_clocks"] == 0
    assert values["int_cm_min_mv"] == pytest.approx(20, abs=1e-6)
    assert values["res_settle_clocks"] == 119
    assert values["res_cm_min_mv"] == pytest.approx(-35, abs=1e-6)


def test_short_kick_is_averaged_out(tmp_path, capsys):
    # a kick of 135 mV for 2% of a period, as the trim banks give when they switch, leaves the
    # common mode settled; one of the same height for 3 periods does not
    write_run(tmp_path, early=(0.02, -0.035))
    rows = np.loadtxt(tmp_path / "cm.txt")
    kick = (rows[:, 0] >= 60.5 * PERIOD) & (rows[:, 0] < 60.52 * PERIOD)
    rows[kick, 4] = VCM - 0.135
    wide = (rows[:, 0] >= 80 * PERIOD) & (rows[:, 0] < 83 * PERIOD)
    rows[wide, 5] = VCM - 0.135
    np.savetxt(tmp_path / "cm.txt", rows)
    code, printed = run(tmp_path, capsys)
    assert code == 0, printed.err
    values = figures(printed.out)
    assert values["int_settle_clocks"] == 0
    assert values["int_cm_min_mv"] > -50
    # periods from 1.98 T: the kick from 80 T to 83 T covers most of the one from 79.98 T and all of
    # those from 80.98 and 81.98 T, which ends 81 periods after the supply is up
    assert values["res_settle_clocks"] == 81
    assert values["res_cm_min_mv"] == pytest.approx(-135, abs=1)
    assert values["res_low_clocks"] == 0


def test_clocks_near_ground_are_counted(tmp_path, capsys):
    # 0.8 V under vcm from 50 T to 55 T: the periods from 49.98 T (all but 0.02 T of it) to 53.98 T
    # lie more than 0.5 V under, the one from 54.98 T holds 0.02 T of it
    write_run(tmp_path, early=(0.02, -0.035))
    rows = np.loadtxt(tmp_path / "cm.txt")
    rows[(rows[:, 0] >= 50 * PERIOD) & (rows[:, 0] < 55 * PERIOD), 5] = VCM - 0.8
    np.savetxt(tmp_path / "cm.txt", rows)
    code, printed = run(tmp_path, capsys)
    assert code == 0, printed.err
    values = figures(printed.out)
    assert values["res_low_clocks"] == 5
    assert values["int_low_clocks"] == 0


def test_tail_mean_is_a_mean_in_time(tmp_path, capsys):
    # 40 extra time points over 1% of each of the last 32 periods, 100 mV above the rest, with a point
    # at the base level 0.1 ps either side: a mean of the samples would read near +70 mV, a mean in
    # time 1 mV above the +20 mV
    write_run(tmp_path)
    names = ("out.txt", "quant.txt", "cm.txt", "ovl.txt", "trim.txt")
    rows = {name: np.loadtxt(tmp_path / name) for name in names}
    time = rows["cm.txt"][:, 0]
    starts = (CLOCKS + 0.25 - np.arange(32)) * PERIOD
    bumps = np.concatenate([start + np.linspace(0, 0.01 * PERIOD, 40) for start in starts])
    sides = np.concatenate([starts - 1e-16, starts + 0.01 * PERIOD + 1e-16])
    merged = np.union1d(time, np.concatenate([bumps, sides]))
    for name, table in rows.items():
        table = np.column_stack([merged] + [np.interp(merged, time, table[:, j]) for j in range(1, table.shape[1])])
        if name == "cm.txt":
            table[np.isin(merged, bumps), 4] += 0.1
        np.savetxt(tmp_path / name, table, fmt="%.17g")
    code, printed = run(tmp_path, capsys)
    assert code == 0, printed.err
    values = figures(printed.out)
    assert values["int_cm_mv"] == pytest.approx(21, abs=0.1)
    assert values["res_cm_mv"] == pytest.approx(-35, abs=1e-6)


def test_means_in_time_known_answers():
    time = np.array([0.0, 1.0, 3.0])
    wave = np.array([0.0, 2.0, 2.0])
    assert post.means_in_time(time, wave, [0.0, 1.0, 3.0]) == pytest.approx([1.0, 2.0])
    # from 0.5 to 2: 0.75 on the ramp and 2 on the flat, over 1.5
    assert post.means_in_time(time, wave, [0.5, 2.0]) == pytest.approx([2.75 / 1.5])
    # the mirrored wave: 2 on the flat, then 1.5 from 1 to 2 on the ramp down
    assert post.means_in_time(time, np.array([2.0, 2.0, 0.0]), [0.0, 2.0]) == pytest.approx([1.75])
    assert post.means_in_time(time, np.array([2.0, 2.0, 0.0]), [2.0, 3.0]) == pytest.approx([0.5])
