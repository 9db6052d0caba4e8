import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

CASE = Path("tests/cases/datasheet")
RUN = "CI, revision 1234abc"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # paths in a configuration are relative to the project's root
    monkeypatch.chdir(ROOT)


def generate(values=CASE / "values.csv", config=CASE / "config.toml", pending=CASE / "pending"):
    return datasheet.generate(values, RUN, str(config), pending)


def row_cells(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"| `{name}` |")]
    assert len(lines) == 1, f"{name} appears {len(lines)} times"
    return [cell.strip() for cell in lines[0].strip("|").split(" | ")]


def header(text):
    line = next(line for line in text.splitlines() if line.startswith("| row |"))
    return [cell.strip() for cell in line.strip("|").split(" | ")]


def cell(text, name, column):
    return row_cells(text, name)[header(text).index(column)]


def with_lines(tmp_path, lines, name="values.csv"):
    path = tmp_path / name
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_known_values_fill_their_corners():
    text = generate()
    assert header(text) == ["row", "meaning", "limit", "unit", "tt", "ss_cold", "ff_hot", "mismatch", "source", "run", "open"]
    assert [cell(text, "opamp_pm", corner) for corner in ["tt", "ss_cold", "ff_hot"]] == ["71.52", "76.85", "67.14"]
    assert cell(text, "opamp_pm", "limit") == ">= 55"
    assert cell(text, "opamp_pm", "unit") == "deg"
    assert cell(text, "opamp_pm", "source") == "extracted op-amp"
    assert cell(text, "opamp_pm", "run") == RUN
    assert cell(text, "bias_startup", "limit") == "0.95 to 1.05"
    assert cell(text, "bias_startup", "source") == "schematic"
    assert [cell(text, "bias_startup", corner) for corner in ["tt", "ss_cold", "ff_hot"]] == ["1", "1", "1"]


def test_row_at_one_corner_leaves_the_others_blank():
    text = generate()
    assert [cell(text, "opamp_ugf", corner) for corner in ["tt", "ss_cold", "ff_hot"]] == ["", "215.7", ""]
    assert cell(text, "logic_bench", "tt") == "0"
    assert cell(text, "logic_bench", "limit") == "0"
    assert cell(text, "logic_bench", "source") == "RTL"


def test_mismatch_rows_give_their_spread_or_statistic():
    text = generate()
    assert cell(text, "f0_error_mismatch", "mismatch") == "tt, 10 samples: -0.5511 to -0.3219"
    assert [cell(text, "f0_error_mismatch", corner) for corner in ["tt", "ss_cold", "ff_hot"]] == ["", "", ""]
    assert cell(text, "opamp_offset_3sigma", "mismatch") == "tt, 3sigma of 10 samples: -2.56 to 2.487"


def test_fewer_samples_than_the_row_asks_are_counted(tmp_path):
    values = with_lines(tmp_path, ["f0_error_mismatch,tt sample 1,-0.4,%,schematic", "f0_error_mismatch,tt sample 2,0.3,%,schematic"])
    assert cell(generate(values), "f0_error_mismatch", "mismatch") == "tt, 2 of 10 samples: -0.4 to 0.3"


def test_both_orders_give_the_same_page(tmp_path):
    lines = (ROOT / CASE / "values.csv").read_text().splitlines()
    reversed_values = tmp_path / "values.csv"
    reversed_values.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    assert generate(reversed_values) == generate()


@pytest.mark.parametrize("order", [["-2.5", "2.4"], ["2.4", "-2.5"]])
def test_statistic_pair_in_either_order(tmp_path, order):
    values = with_lines(tmp_path, [f'opamp_offset_3sigma,"tt, 3sigma of 10 samples",{value},mV,schematic' for value in order])
    assert cell(generate(values), "opamp_offset_3sigma", "mismatch") == "tt, 3sigma of 10 samples: -2.5 to 2.4"


@pytest.mark.parametrize("order", [["3.0", "1.0"], ["1.0", "3.0"]])
def test_sample_spread_in_either_order(tmp_path, order):
    values = with_lines(tmp_path, [f"f0_error_mismatch,tt sample {n},{value},%,schematic" for n, value in enumerate(order, 1)])
    assert cell(generate(values), "f0_error_mismatch", "mismatch") == "tt, 2 of 10 samples: 1 to 3"


def test_row_without_a_value_is_not_run():
    text = generate()
    assert [cell(text, "calibration_wrong_decisions", corner) for corner in ["tt", "ss_cold", "ff_hot"]] == ["not run"] * 3
    assert cell(text, "calibration_wrong_decisions", "run") == ""
    # its figure comes from the search deck, which holds no op-amp
    assert cell(text, "calibration_wrong_decisions", "source") == "schematic"


def test_pending_row_is_marked_with_its_reason():
    text = generate()
    assert cell(text, "sndr_peak", "open") == "pending: not built yet: the real-number model"
    assert cell(text, "sndr_peak", "tt") == "not run"
    assert cell(text, "sndr_peak", "source") == "model"
    # a key of another configuration marks nothing here
    assert cell(text, "opamp_pm", "open") == ""
    assert "- case_item: an own item of the project" in text
    assert "another configuration's row" in text


def test_project_rows_have_a_table_of_their_own():
    text = generate()
    specification, project = text.split("### Rows of the project")
    assert "`opamp_pm`" in specification and "`opamp_pm`" not in project
    assert "`opamp_offset_3sigma`" in project and "`opamp_offset_3sigma`" not in specification


@pytest.mark.parametrize("lines,message", [
    (["opamp_pm,tt,71.5,deg"], "expected 5 fields"),
    (["opamp_pm,tt,71.5x,deg,schematic"], "not a number"),
    (["opamp_pm,tt,nan,deg,schematic"], "not finite"),
    (["opamp_gain,tt,71.5,dB,schematic"], "not in the specification"),
    (["opamp_pm,ss_hot,71.5,deg,schematic"], "names no corner"),
    (["opamp_pm,tt,71.5,rad,schematic"], "unit"),
    (["opamp_pm,tt,71.5,deg,schematic", "opamp_pm,tt,70.5,deg,schematic"], "given twice"),
    (["opamp_ugf,tt,215,MHz,schematic"], "not judged at tt"),
    (["f0_error_mismatch,tt,0.1,%,schematic"], "no sample"),
    (["opamp_pm,tt,71.5,deg,"], "no netlist"),
])
def test_garbled_lines_fail(tmp_path, lines, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        generate(with_lines(tmp_path, lines))


def test_garbled_header_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,corner,value\nopamp_pm,tt,71.5\n")
    with pytest.raises(datasheet.DatasheetError, match="first line"):
        generate(values)


def test_empty_and_missing_files_fail(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(datasheet.DatasheetError, match="first line"):
        generate(empty)
    with pytest.raises(datasheet.DatasheetError, match="no values"):
        generate(with_lines(tmp_path, []))
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        generate(tmp_path / "absent.csv")
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        generate(pending=tmp_path / "absent")


def test_run_must_be_named():
    with pytest.raises(datasheet.DatasheetError, match="--run"):
        datasheet.generate(CASE / "values.csv", " ", str(CASE / "config.toml"), CASE / "pending")


def test_unknown_bench_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{CASE}/limits.toml"\n[[spec]]\nname = "x"\nfigure = "ringing.overshoot"\nmax = 1\n')
    with pytest.raises(datasheet.DatasheetError, match="no source"):
        generate(config=config)


def test_page_is_written_between_its_markers(tmp_path):
    page = tmp_path / "page.md"
    shutil.copy(CASE / "page.md", page)
    assert datasheet.main(["--values", str(CASE / "values.csv"), "--run", RUN, "--config", str(CASE / "config.toml"),
                           "--pending", str(CASE / "pending"), "--page", str(page)]) == 0
    text = page.read_text()
    assert text.startswith("# Page\n\nText above.\n\n" + datasheet.BEGIN + "\nGenerated by tools/datasheet.py")
    assert text.endswith(datasheet.END + "\n\nText below.\n")
    assert "old table" not in text
    assert "| `opamp_pm` |" in text
    # a second run gives the same page
    datasheet.main(["--values", str(CASE / "values.csv"), "--run", RUN, "--config", str(CASE / "config.toml"),
                    "--pending", str(CASE / "pending"), "--page", str(page)])
    assert page.read_text() == text


@pytest.mark.parametrize("body", ["no markers\n", f"{datasheet.END}\n{datasheet.BEGIN}\n", f"{datasheet.BEGIN}\n{datasheet.BEGIN}\n{datasheet.END}\n"])
def test_page_without_its_markers_fails(tmp_path, body, capsys):
    page = tmp_path / "page.md"
    page.write_text(body)
    assert datasheet.main(["--values", str(CASE / "values.csv"), "--run", RUN, "--config", str(CASE / "config.toml"),
                           "--pending", str(CASE / "pending"), "--page", str(page)]) == 1
    assert "needs one line" in capsys.readouterr().err
    assert page.read_text() == body


def test_every_row_of_the_project_has_a_source():
    name, corners, rows = datasheet.read_specification("signoff/sdm.toml")
    assert name == "sdm"
    assert corners == ["tt", "ss_cold", "ff_hot"]
    assert all(row["source"] in set(datasheet.SOURCES.values()) for row in rows)


# RESULTS TABLE OF THE README

ENTRIES = [("opamp_pm", "phase margin"), ("sndr_peak", "peak SNDR"), ("f0_error_mismatch", "f0 over mismatch")]


def readme_lines(entries=ENTRIES):
    text = datasheet.readme_text(CASE / "values.csv", RUN, str(CASE / "config.toml"), CASE / "pending", entries)
    return {line.split(" | ")[0].lstrip("| "): [cell.strip() for cell in line.strip("|").split(" | ")]
            for line in text.splitlines() if line.startswith("| ") and not line.startswith("| figure")}


def test_results_give_each_corner_its_value():
    lines = readme_lines()
    assert lines["phase margin"] == ["phase margin", ">= 55", "deg", "71.52", "76.85", "67.14", "extracted op-amp", RUN]


def test_results_mark_a_pending_row_and_show_a_spread():
    lines = readme_lines()
    assert "peak SNDR (unmet, pending)" in lines
    assert lines["f0 over mismatch"][3].startswith("tt, 10 samples: ")


def test_results_keep_the_order_given():
    forward = list(readme_lines())
    backward = list(readme_lines(list(reversed(ENTRIES))))
    assert forward == list(reversed(backward))


def test_results_fail_on_an_unknown_row():
    with pytest.raises(datasheet.DatasheetError, match="no row"):
        readme_lines([("ringing", "overshoot")])


def test_readme_is_written_between_its_markers(tmp_path, monkeypatch):
    page, readme = tmp_path / "page.md", tmp_path / "readme.md"
    shutil.copy(CASE / "page.md", page)
    shutil.copy(CASE / "page.md", readme)
    monkeypatch.setattr(datasheet, "README_ROWS", ENTRIES)
    assert datasheet.main(["--values", str(CASE / "values.csv"), "--run", RUN, "--config", str(CASE / "config.toml"),
                           "--pending", str(CASE / "pending"), "--page", str(page), "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "| phase margin | >= 55 |" in text and "| `opamp_pm` |" not in text
    assert text.endswith(datasheet.END + "\n\nText below.\n")


def test_every_results_row_is_in_the_configuration():
    name, corners, rows = datasheet.read_specification("signoff/sdm.toml")
    assert {entry for entry, _ in datasheet.README_ROWS} <= {row["name"] for row in rows}


# NUMBERS BESIDE THEIR BOUNDS

def test_number_keeps_a_value_on_its_side_of_a_bound():
    assert datasheet.number(59.999, [60]) == "59.999"
    assert datasheet.number(60.001, [60]) == "60.001"
    assert datasheet.number(59.99996, [50, 60]) == "59.99996"
    assert datasheet.number(-2.00004, [-2, 2]) == "-2.00004"


def test_number_keeps_four_digits_away_from_bounds():
    assert datasheet.number(59.999) == "60"
    assert datasheet.number(59.96, [60]) == "59.96"
    assert datasheet.number(60.0, [60]) == "60"
    assert datasheet.number(-0.00004, [0]) == "-4e-05"


def test_results_table_shows_an_unmet_value_under_its_bound(tmp_path):
    rows = [{"name": "sndr_peak", "min": 60, "unit": "dB", "source": "model", "table": "specification"}]
    values = {"sndr_peak": {"corners": {"tt": 60.03, "ff_hot": 59.999}, "statistics": {}}}
    line = datasheet.results([("sndr_peak", "peak SNDR")], rows, values, ["tt", "ff_hot"], "run A", {}).splitlines()[2]
    assert "| 60.03 | 59.999 |" in line
