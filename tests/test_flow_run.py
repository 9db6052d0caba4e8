import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_flow(*arguments):
    return subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), *arguments],
                          capture_output=True, text=True, timeout=60)


# Each refusal comes before the flow starts, so none of these runs the flow or empties build/flow.
@pytest.mark.parametrize("arguments, message", [
    (["missing_design"], "flow/missing_design holds no config.mk and constraint.sdc"),
    (["../cal_sar"], "is not a folder name"),
    (["cal_sar", "sdm3_logic"], "usage: flow/run.sh [DESIGN]"),
    (["tests"], "flow/tests holds no config.mk"),
])
def test_bad_design_is_refused(arguments, message):
    result = run_flow(*arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert "setup_slack_ns" not in result.stdout


@pytest.mark.parametrize("design", ["cal_sar", "sdm3_logic"])
def test_each_design_has_its_config_and_constraints(design):
    config = (ROOT / "flow" / design / "config.mk").read_text()
    assert f"export DESIGN_NAME = {design}\n" in config
    assert f"current_design {design}\n" in (ROOT / "flow" / design / "constraint.sdc").read_text()
