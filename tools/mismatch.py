#!/usr/bin/env python3
"""Mismatch sample of the model's parameters"""
import contextlib
import os
import re
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
import model_params  # noqa: E402
import model_sim  # noqa: E402
import params  # noqa: E402

# model figure, fixture, fixture figure
MODEL_FIGURES = [
    ("ota1_gain_min_db", "ota1_dc", "gain_min_db"),
    ("ota1_gain_mid_db", "ota1_dc", "gain_mid_db"),
    ("ota1_gain_neg_db", "ota1_dc", "gain_neg_db"),
    ("ota1_gain_pos_db", "ota1_dc", "gain_pos_db"),
    ("ota1_offset_mv", "ota1_dc", "offset_mv"),
    ("ota2_gain_min_db", "ota23_dc", "gain2_min_db"),
    ("ota2_gain_mid_db", "ota23_dc", "gain2_mid_db"),
    ("ota2_gain_neg_db", "ota23_dc", "gain2_neg_db"),
    ("ota2_gain_pos_db", "ota23_dc", "gain2_pos_db"),
    ("ota2_offset_mv", "ota23_dc", "offset2_mv"),
    ("ota3_gain_min_db", "ota23_dc", "gain3_min_db"),
    ("ota3_gain_mid_db", "ota23_dc", "gain3_mid_db"),
    ("ota3_gain_neg_db", "ota23_dc", "gain3_neg_db"),
    ("ota3_gain_pos_db", "ota23_dc", "gain3_pos_db"),
    ("ota3_offset_mv", "ota23_dc", "offset3_mv"),
    ("int2_transfer_err_pct", "int_steps", "transfer2_err_pct"),
    ("int3_transfer_err_pct", "int_steps", "transfer3_err_pct"),
    ("int4_transfer_err_pct", "int_steps", "transfer4_err_pct"),
    ("comparator1_offset_mv", "comparator", "offset1_mv"),
    ("comparator2_offset_mv", "comparator", "offset2_mv"),
    ("comparator_errors", "comparator", "resolve_errors"),
]

# model figure, fixture, fixture figure, one for each step size n
MODEL_STEPS = [
    ("int2_transfer_{n}_pct", "int_steps", "transfer2_{n}_pct"),
    ("int2_level_{n}_v", "int_steps", "level2_{n}_v"),
]


# The step bench of INT1 is left out of a sample, whose INT1 transfer is then the
# finite-gain factor of its own OTA1 gain: its unit capacitors match to about 0.02 %,
# and at ss_hot and fs_hot the two ways moved the model's SNDR by 0.02 dB.
FIXTURES = [name for name in params.FIXTURES if name != "int1_step"]


def progress(text):
    print(f"mismatch: {text}", file=sys.stderr, flush=True)


def model_figures(records):
    """The model's figures from the parameter records, in print order."""
    found = {(record["bench"], record["figure"]): record["value"] for record in records}
    figures = {}
    for model, bench, figure in MODEL_FIGURES:
        if (bench, figure) not in found:
            raise params.ParamsError(f"the parameters hold no {bench}.{figure} for {model}")
        figures[model] = found[(bench, figure)]
    for model, bench, figure in MODEL_STEPS:
        shape = re.compile(re.escape(figure).replace(re.escape("{n}"), r"(\d+)"))
        steps = sorted(int(match[1]) for (own, name) in found if own == bench and (match := shape.fullmatch(name)))
        if not steps:
            raise params.ParamsError(f"the parameters hold no {bench}.{figure.format(n=1)} for {model.format(n=1)}")
        for n in steps:
            figures[model.format(n=n)] = found[(bench, figure.format(n=n))]
    return figures


def main():
    start = time.monotonic()
    out = os.environ.get("SIGNOFF_DIR")
    try:
        if not out:
            raise params.ParamsError("SIGNOFF_DIR is not set: run this from a signoff command bench")
        progress(f"sample at {os.environ.get('SIGNOFF_CORNER')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}")
        result = params.run(out, FIXTURES)
        figures = model_figures(result["parameters"])

        # calibrated model on this sample's parameters
        with open(params.setting("SIGNOFF_NETLIST")) as handle:
            netlist_text = handle.read()
        params_set = model_params.model_parameters(result["parameters"], netlist_text,
                                                   float(params.setting("SIGNOFF_TEMP")), int1_steps=False)
        model_sim.write_params(os.path.join(out, "model_params.txt"), params_set)
        with contextlib.redirect_stdout(sys.stderr):
            model = model_bench.calibrated(params_set, os.path.join(out, "model"), model_bench.model_seed())
        figures["sndr_db"] = model["sndr_db"]
        figures["sndr_70db_met"] = float(model["sndr_db"] >= model_bench.SNDR_YIELD_DB)
        figures["calibration_k"] = model["calibration_k"]
        figures["calibration_loss_db"] = model["calibration_loss_db"]
    except (params.ParamsError, model_bench.BenchError, model_params.ModelParamsError,
            model_sim.ModelError) as error:
        for line in str(error).splitlines():
            progress(f"FAILED {line}")
        return 1

    # Print the figures for signoff
    for name, value in figures.items():
        print(f"{name} = {value:.10g}", flush=True)
    progress(f"sample finished in {time.monotonic() - start:.1f} s ({result['source']})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
