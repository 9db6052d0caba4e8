import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import loop_model  # noqa: E402
import model_run  # noqa: E402
import resonance_bench  # noqa: E402

NOMINAL = Path(__file__).parent / "cases" / "model_params_nominal.txt"
FITTED = ["clock_hz", "f0_hz", "fx_hz", "fz_hz", "gain", "opamp_a0", "opamp_gbw_hz", "input_gain",
          "quantizer_gain", "bypass_weight", "quantizer_tau_s"]


def fitted_values():
    params = loop_model.read_parameters(NOMINAL)
    return {name: params[name] for name in FITTED}


# FIGURES

def test_resonance_figures_known_values():
    found = bench.resonance_figures(1.02 * 288.7e3, 1.01 * 288.7e3)
    assert found["f0_model_khz"] == pytest.approx(294.474)
    assert found["f0_error_pct"] == pytest.approx(2.0)
    assert found["f0_match_pct"] == pytest.approx(100 * (1.02 / 1.01 - 1))


@pytest.mark.parametrize("model, transistor", [(280e3, 290e3), (290e3, 280e3)])
def test_resonance_figures_signs_both_orders(model, transistor):
    found = bench.resonance_figures(model, transistor)
    assert (found["f0_match_pct"] > 0) == (model > transistor)
    assert (found["f0_error_pct"] > 0) == (model > 288.7e3)


@pytest.mark.parametrize("model, transistor", [(0.0, 288.7e3), (288.7e3, 0.0), (float("nan"), 288.7e3)])
def test_resonance_figures_of_no_resonance_fail(model, transistor):
    with pytest.raises(bench.BenchError):
        bench.resonance_figures(model, transistor)


# PARAMETER FILE

def test_parameters_keep_the_fit_and_fill_the_rest(tmp_path):
    values = fitted_values()
    full, notes = resonance_bench.parameters(values, 0.5)
    assert full["dac_level_v"] == 1.0
    assert full["dac_delay_s"] == pytest.approx(15.625e-9)
    assert full["comparator_offset_v"] == 0 and full["comparator_hysteresis_v"] == 0
    assert all(full[name] == values[name] for name in FITTED)
    assert set(notes) == {"comparator_offset_v", "comparator_hysteresis_v", "dac_delay_s"}
    path = tmp_path / "params.txt"
    bench.write_parameters(path, full, notes)
    assert loop_model.read_parameters(path) == pytest.approx(full)


def test_parameters_without_a_fitted_value_fail():
    values = fitted_values()
    del values["opamp_gbw_hz"]
    with pytest.raises(bench.BenchError, match="opamp_gbw_hz"):
        resonance_bench.parameters(values, 0.5)


def test_unused_parameters_leave_the_model_resonance(tmp_path):
    # The entries that the bench does not measure must not move the model's open-loop resonance.
    values = fitted_values()
    found = []
    for offset, hysteresis, delay in [(0.0, 0.0, 15.625e-9), (2e-3, 0.5e-3, 17e-9)]:
        path = tmp_path / f"params_{len(found)}.txt"
        full = dict(values, dac_level_v=1.0, comparator_offset_v=offset,
                    comparator_hysteresis_v=hysteresis, dac_delay_s=delay)
        bench.write_parameters(path, full, {})
        found.append(model_run.resonance_khz(path, tmp_path / f"run{len(found)}"))
    assert found[0] == found[1]
    assert found[0] == pytest.approx(model_run.resonance_khz(NOMINAL, tmp_path / "nominal"))

