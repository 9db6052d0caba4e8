import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases" / "extracted"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def test_parallel_fingers_merge_with_their_areas_on_the_side_they_face():
    text, (before, after) = merge_fingers.merge((CASES / "fingers.spice").read_text())
    assert (before, after) == (4, 3)
    merged = devices(text)
    (drain, gate, source, bulk), parameters = merged["X0"]
    assert (drain, gate, source, bulk) == ("outp", "inp", "tail", "vss")
    assert float(parameters["w"]) == 2 and float(parameters["l"]) == 1
    assert parameters["m"] == "2" and parameters["mult"] == "2" and "nf" not in parameters
    # X1 faces the other way: its source area (0.2) lies on outp, its drain area (0.7) on tail
    assert float(parameters["ad"]) == pytest.approx((0.3 + 0.2) / 2)
    assert float(parameters["as"]) == pytest.approx((0.5 + 0.7) / 2)
    assert float(parameters["pd"]) == pytest.approx((2.6 + 1.4) / 2)
    assert float(parameters["ps"]) == pytest.approx((3.2 + 4.0) / 2)


def test_fingers_of_another_width_or_gate_stay_apart():
    text, _ = merge_fingers.merge((CASES / "fingers.spice").read_text())
    merged = devices(text)
    assert merged["X2"][1]["m"] == "1" and float(merged["X2"][1]["w"]) == 2
    assert merged["X3"][1]["m"] == "1" and float(merged["X3"][1]["w"]) == 3


def test_passives_pass_unchanged():
    text, _ = merge_fingers.merge((CASES / "fingers.spice").read_text())
    assert "X4 outp outn vss sky130_fd_pr__res_high_po w=1 l=10" in text
    assert "C0 outp vss 2.5e-15" in text


def test_a_netlist_without_mosfets_fails():
    with pytest.raises(merge_fingers.MergeError, match="no MOSFET"):
        merge_fingers.merge((CASES / "no_device.spice").read_text())


def test_a_garbled_parameter_fails():
    with pytest.raises(merge_fingers.MergeError, match="not a number"):
        merge_fingers.merge((CASES / "garbled.spice").read_text())


def test_a_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
