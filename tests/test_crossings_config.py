import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings_config  # noqa: E402


def test_generated_configuration():
    text = crossings_config.config_text((ROOT / "signoff/sdm.toml").read_text())
    table = tomllib.loads(text)
    assert not any("xtrtol" in line for line in table["spice"]["init"])
    corners = {corner["name"]: corner for corner in table["corner"]}
    assert corners["fast_low"] | {} == {"name": "fast_low", "process": "ff", "vdd": 1.7, "temp": 85, "res": "low",
                                        "cap": "low", "params": {"vcm": 0.9, "vref": 0.5}}
    assert (corners["slow_passives_low"]["process"], corners["slow_passives_low"]["res"]) == ("ss", "low")
    assert (corners["fast_passives_high"]["process"], corners["fast_passives_high"]["cap"]) == ("ff", "high")
    modulator = [bench for bench in table["bench"] if bench["name"] == "modulator"][0]
    assert modulator["minutes"] == crossings_config.MODULATOR_MINUTES
    assert table["include"] == "signoff/sdm.limits.toml"


def test_unexpected_sources_fail():
    with pytest.raises(crossings_config.ConfigError):
        crossings_config.config_text('[spice]\ninit = ["set xtrtol=7"]\n')
    with pytest.raises(crossings_config.ConfigError):
        crossings_config.config_text("[spice\n")
