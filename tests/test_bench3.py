"""The sdm3 model bench's own measurements: the loop filter fit, its deck, the stress of the stable
range and the run counter."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import bench3  # noqa: E402
import loop3_model  # noqa: E402
import model3_run  # noqa: E402
import model_fit  # noqa: E402
import spectrum  # noqa: E402

CODE = 11


def synthetic(p):
    """y/d and y/u of a known loop on the bench's fit band, as the bench's sweeps."""
    wide = np.logspace(3, 7, 160)
    fine = np.linspace(250e3, 650e3, 200)
    return [(source, f, loop3_model.frequency_response(p, f, source)) for source in ["d", "u"] for f in [wide, fine]]


def known():
    start = bench3.start_values(CODE)
    truth = dict(start, f0_hz=start["f0_hz"] * 0.99, coupling_gain=start["coupling_gain"] * 1.03,
                 coupling_cross=0.52, dac_gain=start["dac_gain"] * 0.97, integrator_gbw_hz=80e6,
                 resonator_a0=600.0, integrator_a0=600.0, resonator_gbw_hz=110e6, integrator_leak_hz=-12e3,
                 input_gain=1.004)
    return start, truth


def test_fit_recovers_a_known_loop():
    start, truth = known()
    fitted, misfit = bench3.fit_loop(synthetic(truth), start)
    assert misfit < 0.01
    for name in bench3.FITTED:
        assert fitted[name] == pytest.approx(truth[name], rel=1e-3, abs=1.0), name
    assert fitted["integrator_a0"] == fitted["resonator_a0"]


def test_fit_fails_on_a_response_of_the_wrong_sign():
    start, truth = known()
    sweeps = [(source, f, -y) for source, f, y in synthetic(truth)]
    with pytest.raises(model_fit.FitError):
        bench3.fit_loop(sweeps, start)


def test_fit_fails_on_swapped_drives():
    start, truth = known()
    sweeps = [("u" if source == "d" else "d", f, y) for source, f, y in synthetic(truth)]
    with pytest.raises(model_fit.FitError):
        bench3.fit_loop(sweeps, start)


def test_the_ac_deck_holds_the_integrator_by_1_gohm_and_keeps_the_reset_source_alone():
    text = bench3.ac_deck(Path("header.spice"), Path("cells.spice"), CODE, 1.8)
    assert "xloop.xnet." not in text
    assert "rdc_a xloop.intp xloop.via 1g" in text and "rdc_b xloop.intn xloop.vib 1g" in text
    assert "100k" not in "".join(line for line in text.splitlines() if line.startswith("rdc_"))
    assert ".include loopfilter3.spice" in text and ".include loopfilter.spice" not in text
    sources = [line.split()[0] for line in text.splitlines() if line[:1] == "v" and " rsts " in f" {line} "]
    assert sources == ["vreset"]


def test_the_ac_deck_drives_the_dac_outputs_through_the_dac_cells_switches_at_twice_the_width():
    text = bench3.ac_deck(Path("header.spice"), Path("cells.spice"), CODE, 1.8)
    lines = text.splitlines()
    assert not [line for line in lines if line[:1] == "r" and line.endswith(" 250")]
    # cells/dac.spice: PMOS w=36 nf=8, NMOS w=15 nf=4, both l=0.15; the modulator bench's 5 Ohm.
    # The loop DAC (dacp, dacn) and the bypass DAC (dbp, dbn) each on switches of their own, from
    # the same reference node.
    for side in "pn":
        assert f"rdacr{side} sdac{side} dacr{side} 5" in lines
        for instance, node in [("xdac", "dac"), ("xdb", "db")]:
            assert (f"{instance}p{side} {node}m{side} dacgp dacr{side} dacr{side} sky130_fd_pr__pfet_01v8 "
                    "w=72 l=0.15 nf=16 ad=10.44 as=13.05 pd=76.64 ps=95.8") in lines
            assert (f"{instance}n{side} {node}{side} dacgn {node}m{side} dacbn sky130_fd_pr__nfet_01v8 "
                    "w=30 l=0.15 nf=8 ad=4.35 as=6.526 pd=32.32 ps=48.48") in lines
    assert len([line for line in lines if line.startswith("rdacr")]) == 2
    # the loop filter's own pins: dacp dacn, then dbp dbn
    assert "xloop inp inn dacp dacn dbp dbn outp outn qp qn" in text
    # the on state's Vgs and Vbs moved to vcm: PMOS gate at vcm - vrefp, NMOS gate at vcm + vdd - vrefn,
    # NMOS body at vcm - vrefn
    assert {"vdacgp dacgp 0 {-vref}", "vdacgn dacgn 0 {vdd+vref}", "vdacbn dacbn 0 {vref}"} <= set(lines)
    assert "vdacp sdacp 0 {vcm}" in lines and "vdacn sdacn 0 {vcm}" in lines


def test_a_switch_at_twice_the_width_doubles_width_fingers_and_junctions_and_keeps_its_length(tmp_path):
    cell = tmp_path / "dac.spice"
    cell.write_text("XMsw_np outn gate_n vrefp vrefp sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1 as=2 pd=3 ps=4 $ note\n"
                    "XMsw_nn outn gate_n vrefn vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.5 as=0.25 pd=7 ps=8\n")
    deck = tmp_path / "modulator.sp"
    deck.write_text("rrefp vrefp_s vrefp 7.5\n")
    lines = bench3.dac_output(cell, deck).splitlines()
    assert "xdacpp dacmp dacgp dacrp dacrp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2 as=4 pd=6 ps=8" in lines
    assert "xdacnn dacn dacgn dacmn dacbn sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=2 ad=1 as=0.5 pd=14 ps=16" in lines
    assert "rdacrn sdacn dacrn 7.5" in lines


@pytest.mark.parametrize("cell_text, deck_text", [
    ("XMsw_nn outn gate_n vrefn vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.5 as=0.25 pd=7 ps=8\n",
     "rrefp vrefp_s vrefp 5\n"),
    ("XMsw_np outn gate_n vrefp vrefp sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1 as=2 pd=3 ps=4\n"
     "XMsw_nn outn gate_n vrefn vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.5 as=0.25 pd=7 ps=8\n",
     "rrefn vrefn_s vrefn 5\n"),
    ("XMsw_np outn gate_n vrefp vrefp sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1 pd=3 ps=4\n"
     "XMsw_nn outn gate_n vrefn vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.5 as=0.25 pd=7 ps=8\n",
     "rrefp vrefp_s vrefp 5\n"),
])
def test_the_dac_output_fails_without_a_switch_a_reference_or_a_switch_parameter(tmp_path, cell_text, deck_text):
    cell, deck = tmp_path / "dac.spice", tmp_path / "modulator.sp"
    cell.write_text(cell_text)
    deck.write_text(deck_text)
    with pytest.raises(bench.BenchError):
        bench3.dac_output(cell, deck)


# Each a slip in calibration3's lines of sdm3's loop filter, which the model bench's AC deck must refuse
DECK_SLIPS = {
    "the loop DAC's source changed": lambda text: text.replace("sdacp dacp 250", "sdacp dacp 100"),
    "the bypass DAC's source changed": lambda text: text.replace("sdacn dbn 250", "sdacn dbn 100"),
    "a node inside xnet": lambda text: text + "rx xloop.xnet.vga 0 1g\n",
    "one of the two DC paths gone": lambda text: text.replace("rdc_b", "* rdc_b"),
}


@pytest.mark.parametrize("slip", DECK_SLIPS)
def test_the_ac_deck_fails_on_a_slip_in_calibrations_lines(slip, monkeypatch):
    slipped = DECK_SLIPS[slip](bench3.calibration3.LOOP3)
    assert slipped != bench3.calibration3.LOOP3
    monkeypatch.setattr(bench3.calibration3, "LOOP3", slipped)
    with pytest.raises(bench.BenchError):
        bench3.ac_deck(Path("header.spice"), Path("cells.spice"), CODE, 1.8)


def test_the_transient_network_puts_the_loop_dac_on_dacp_dacn_and_the_bypass_dac_at_vcm():
    """NETWORK3 against lf3_network's pins in levels/loopfilter3.spice."""
    header = [line for line in (ROOT / "levels" / "loopfilter3.spice").read_text().splitlines()
              if line.startswith(".subckt lf3_network ")]
    assert len(header) == 1
    pins = header[0].split()[2:]
    words = bench3.NETWORK3.split()
    assert words[-1] == "lf3_network" and len(words) == len(pins) + 2
    node = dict(zip(pins, words[1:-1]))
    assert (node["dacp"], node["dacn"]) == ("dacp", "dacn")
    assert (node["dbp"], node["dbn"]) == ("vcm", "vcm")
    assert (node["rst"], node["rstb"], node["vdd"], node["vss"]) == ("0", "vdd", "vdd", "0")
    assert [node[f"t{bit}"] for bit in range(4, -1, -1)] == ["lt4", "lt3", "lt2", "lt1", "lt0"]


def test_stress_scales_every_rc_and_moves_the_dac_edge_with_the_duty():
    p = loop3_model.read_parameters(ROOT / "model" / "sdm3_loop.txt")
    period = 1 / p["clock_hz"]
    clock_to_output = p["dac_delay_s"] - period / 2
    for duty in [0.45, 0.55]:
        q = model3_run.stressed(p, duty)
        assert q["dac_delay_s"] == pytest.approx(duty * period + clock_to_output, rel=1e-12)
        for name in ["f0_hz", "integrator_hz", "coupling_pole_hz"]:
            assert q[name] == pytest.approx(p[name] / 0.95, rel=1e-12), name
        assert q["overload_run"] == 0
        assert q["coupling_gain"] == p["coupling_gain"]
    assert model3_run.stressed(p, 0.45)["dac_delay_s"] < p["dac_delay_s"] < model3_run.stressed(p, 0.55)["dac_delay_s"]


@pytest.mark.parametrize("bits, run", [
    ([1, 1, -1, -1, -1, 1], 3),
    ([-1, -1, -1, -1, 1], 4),
    ([1, -1, 1, -1], 1),
    ([1] * 40, 40),
    ([-1, 1, 1, 1, 1, 1], 5),
])
def test_longest_run(bits, run):
    assert spectrum.longest_run(np.array(bits)) == run


@pytest.mark.parametrize("order", [1, -1])
def test_stable_range_takes_the_longest_run_of_all_records(order, monkeypatch, tmp_path):
    """Records with runs 3, 9 and 5 in one order and the other: the longest, 9, with its case."""
    p = loop3_model.read_parameters(ROOT / "model" / "sdm3_loop.txt")
    runs = [3, 9, 5][::order]

    def fake(params_path, jobs, folder, model):
        found = {}
        for k, job in enumerate(jobs):
            bits = np.tile([1.0, -1.0], 50)
            bits[10:10 + runs[k % 3]] = 1.0
            bits[10 + runs[k % 3]] = -1.0
            found[job[1]] = bits
        return found

    monkeypatch.setattr(model3_run.model_run, "run_jobs", fake)
    worst, case = model3_run.stable_range(p, -3.0, tmp_path, above=[0.0])
    assert worst == 9
    assert case[1] == pytest.approx(-3.0)


def test_stable_range_fails_on_an_empty_record(monkeypatch, tmp_path):
    p = loop3_model.read_parameters(ROOT / "model" / "sdm3_loop.txt")
    monkeypatch.setattr(model3_run.model_run, "run_jobs", lambda params_path, jobs, folder, model:
                        {job[1]: np.array([]) for job in jobs})
    with pytest.raises(model3_run.ModelError, match="stable range"):
        model3_run.stable_range(p, -3.0, tmp_path, above=[0.0])


# THE MODULATOR3 BENCH'S TONE

def test_tone_window_of_the_project_deck_takes_the_last_2048_readable_clocks_from_deck_and_include():
    timing = bench3.model_measure.read_modulator_input(bench3.MODULATOR3_BENCH, bench3.MODULATOR3_SOURCES)
    frequency, level, phase, first, clocks = bench3.tone_window(timing)
    assert frequency == pytest.approx(7 / (2048 * 31.25e-9))
    assert level == pytest.approx(-6.0, abs=0.01)
    # 2216 clocks from edge 0 at T/2: edges 0 to 2214 are read 0.9 T after them inside the run
    assert (first, clocks) == (167, 2048)


@pytest.mark.parametrize("stop_periods, first", [(100.0, 89), (100.4, 90), (100.39, 89), (99.39, 88)])
def test_tone_window_known_counts(stop_periods, first):
    period = 1e-6
    timing = dict(period_s=period, edge0_s=0.5 * period, stop_s=stop_periods * period,
                  frequency_hz=1e3, level_dbfs=-6.0, phase_rad=0.3)
    assert bench3.tone_window(timing, clocks=10) == (1e3, -6.0, 0.3, first, 10)


def test_tone_window_fails_on_a_run_too_short():
    timing = dict(period_s=1e-6, edge0_s=0.5e-6, stop_s=20e-6, frequency_hz=1e3, level_dbfs=-6.0, phase_rad=0.0)
    with pytest.raises(bench3.bench.BenchError, match="19 readable clocks, 2048 needed"):
        bench3.tone_window(timing)


def test_the_modulator3_deck_without_its_sources_fails():
    with pytest.raises(bench3.model_measure.MeasurementError, match="no source vip"):
        bench3.model_measure.read_modulator_input(bench3.MODULATOR3_BENCH)
    with pytest.raises(bench3.model_measure.MeasurementError, match="no such file"):
        bench3.model_measure.read_modulator_input(bench3.MODULATOR3_BENCH, ROOT / "benches" / "absent.spice")
