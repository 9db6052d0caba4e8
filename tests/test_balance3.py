"""The balance search of sdm3's stability3 and noise3 decks (benches/balance3.inc), run by ngspice on a
linear stand-in whose resonator output is GAIN * (vbal_p - vbal_n - OFFSET)."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SEARCH = ROOT / "benches" / "balance3.inc"


def run(tmp_path, gain, offset):
    """(exit code, balance_mv or None, output) of the search on the stand-in."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    deck = f"""balance search stand-in
.param vcm=0.9 vref=0.5
.csparam vcm_v={{vcm}}
.csparam vref_v={{vref}}
vbal_p p 0 {{vcm}}
vbal_n n 0 {{vcm}}
eout outp 0 p n {gain}
voutn outn 0 {gain * offset}
rp outp 0 1k
rn outn 0 1k
.control
set num_threads=1
{SEARCH.read_text()}
.endc
.end
"""
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    text = done.stdout + done.stderr
    found = re.search(r"^balance_mv\s*=\s*(\S+)", text, re.M)
    return done.returncode, float(found[1]) if found else None, text


@pytest.mark.parametrize("gain, offset", [(85, 0.0123), (-85, 0.0123), (300, -0.2), (-300, -0.0031)])
def test_known_balance(tmp_path, gain, offset):
    # the search stops within 1 mV of balance at the output, so within 1 mV / |gain| at the input,
    # and ngspice passes each source's value to about 1 uV
    code, balance, text = run(tmp_path, gain, offset)
    assert code == 0, text
    assert balance == pytest.approx(1e3 * offset, abs=1e3 * (1e-3 / abs(gain) + 2e-6))
    # a factor of 2 in the step or a swapped sign would land far off
    assert abs(balance - 1e3 * offset) < 0.05 * abs(1e3 * offset)


def test_balance_at_zero_is_kept(tmp_path):
    code, balance, text = run(tmp_path, 100, 0)
    assert (code, balance) == (0, 0)


def test_unreachable_balance_stops_the_run(tmp_path):
    # beyond the DAC's range of -+2 vref = -+1 V
    code, balance, text = run(tmp_path, 100, 1.5)
    assert code != 0
    assert balance is None
    assert "keeps one sign over the DAC's range" in text


def test_decks_use_the_search():
    for name in ["stability3.sp", "noise3.sp"]:
        deck = (ROOT / "benches" / name).read_text()
        assert deck.count(".include balance3.inc") == 1, name
        for source in ["vbal_p", "vbal_n"]:
            assert len(re.findall(rf"^{source} ", deck, re.M)) == 1, (name, source)
        assert ".csparam vcm_v=" in deck and ".csparam vref_v=" in deck, name
