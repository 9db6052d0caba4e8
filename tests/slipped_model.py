"""Builds a copy of the real-number model with a slip patched in by sed, for the tests that show the
slip is caught."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "sdm_model.sv"


def build(name, what, expressions, folder, target="model", directory_variable="MODEL_DIR", binary="sdm_model"):
    """(name, path of the binary) of the model built by `make target` from SOURCE with each sed
    expression applied; every expression must change the source on its own."""
    directory = Path(folder) / name
    directory.mkdir()
    text = SOURCE.read_text()
    for expression in expressions:
        one = subprocess.run(["sed", "-e", expression, str(SOURCE)], capture_output=True, text=True, check=True)
        assert one.stdout != text, f"{name}: {expression} did not apply"
    command = ["sed"] + [part for expression in expressions for part in ("-e", expression)] + [str(SOURCE)]
    patched = subprocess.run(command, capture_output=True, text=True, check=True).stdout
    copy = directory / "sdm_model.sv"
    copy.write_text(f"// Deliberate test bug: {what}.\n" + patched)
    result = subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", target,
                             f"{directory_variable}={directory}", f"MODEL_SOURCE={copy}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return name, directory / binary
