#!/usr/bin/env python3
"""Model resonance bench: the real-number model's resonance at the calibrated code, at this corner.

The first part of the model bench (model/bench.py) alone: the calibration search on transistors with
the modulator bench's clock and reset, the loop filter's AC at the code found, the fit of the model's
loop filter to it, and the model's resonance, the peak of its open-loop |y/u|. It runs no comparator
or DAC transient and no level sweep, so it is the short bench that a change of the calibration moves.

The model's open-loop AC holds the DAC at zero and reads the op-amp output, so the comparator's
offset and hysteresis and the DAC's delay take no part in it; the parameter file gives them the
ideal loop's values, which the model's bounds accept.
"""

import sys

import bench
import model_run

# Parameters that the model's open-loop AC does not use, at the ideal loop's values
UNUSED = {
    "comparator_offset_v": model_run.IDEAL["comparator_offset_v"],
    "comparator_hysteresis_v": model_run.IDEAL["comparator_hysteresis_v"],
    "dac_delay_s": 0.5 / bench.CLOCK_HZ,
}
UNUSED_NOTE = "not measured by the resonance bench: the open-loop AC (DAC at zero) does not use it"


def parameters(values, reference):
    """The fitted values with the DAC level and the unused entries, and the notes of those entries."""
    missing = [name for name in bench.loop_model.PARAMETERS
               if name not in values and name not in UNUSED and name != "dac_level_v"]
    if missing:
        raise bench.BenchError(f"the fit gave no {' '.join(missing)}")
    return dict(values, dac_level_v=2 * reference, **UNUSED), {name: UNUSED_NOTE for name in UNUSED}


def main():
    try:
        folder, header, netlist, supply, reference, timing = bench.setup()
        figures, values, f0_transistor = bench.loop_filter(folder, header, netlist, supply, timing)
        full, notes = parameters(values, reference)
        params_path = folder / "params.txt"
        bench.write_parameters(params_path, full, notes)
        model_run.read_parameters(params_path)
        f0_model = model_run.resonance_khz(params_path, folder) * 1e3
        figures.update(bench.resonance_figures(f0_model, f0_transistor))
        bench.print_figures(figures)
    except bench.ERRORS as error:
        print(f"model_f0: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
