#!/usr/bin/env python3
"""Model bench: calibrated SNDR from block parameters"""
import contextlib
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_params  # noqa: E402
import model_sim  # noqa: E402
import params  # noqa: E402

FORCED_GAIN_DB = 36.0
FLOOR_GAIN_DB = 45.0
DEFAULT_SEED = 1
SNDR_YIELD_DB = 70.0


class BenchError(Exception):
    pass


def progress(text):
    print(f"model_bench: {text}", file=sys.stderr, flush=True)


def forced_gain(params_set, gain_db=FORCED_GAIN_DB, stage=1):
    """The same parameters with one integrator's OTA gain forced at every level.

    The measured transfer ratio holds the static error of the bench's own gain,
    so it is rescaled by the finite-gain factor at the forced gain over that at
    the measured mid-scale gain.
    """
    forced = dict(params_set)
    prefix = f"int{stage}_"
    ratios = (params_set[prefix + "sum_ratio"], params_set[prefix + "parasitic_ratio"])
    forced[prefix + "transfer_1"] = params_set[prefix + "transfer_1"] * (
        model_params.finite_gain_factor(gain_db, *ratios)
        / model_params.finite_gain_factor(params_set[prefix + "gain_mid_db"], *ratios))
    for level in ("mid", "neg", "pos"):
        forced[f"{prefix}gain_{level}_db"] = gain_db
    return forced


def floor_gains(params_set):
    """The plan's leakage case: the first OTA at 36 dB and integrators 2 to 4 at their 45 dB floor."""
    forced = forced_gain(params_set)
    for stage in (2, 3, 4):
        forced = forced_gain(forced, FLOOR_GAIN_DB, stage)
    return forced


def block_parameters(run_dir):
    """Run the fixtures at the corner and seed signoff set, and map them to the model."""
    temp = float(params.setting("SIGNOFF_TEMP"))
    with open(params.setting("SIGNOFF_NETLIST")) as handle:
        netlist_text = handle.read()
    result = params.run(os.path.join(run_dir, "params"), list(params.FIXTURES))
    params_set = model_params.model_parameters(result["parameters"], netlist_text, temp)
    model_sim.write_params(os.path.join(run_dir, "model_params.txt"), params_set)
    fits = model_params.cycle_fits(result["parameters"], params_set)
    return params_set, fits, result["source"]


def model_seed():
    """Noise seed of the model: the mismatch sample's seed, else a fixed one."""
    seed = os.environ.get("SIGNOFF_SEED")
    return int(seed) if seed else DEFAULT_SEED


def calibrated(params_set, folder, seed):
    figures = model_sim.evaluate(params_set, folder, seed)
    missing = [name for name in ("sndr_db", "hd3_dbc", "noise_db", "calibration_cycles", "calibration_k",
                                 "calibration_loss_db", "best_k") if name not in figures]
    if missing:
        raise BenchError(f"the model gave no {', '.join(missing)}")
    return figures


def main():
    started = time.monotonic()
    try:
        run_dir = params.setting("SIGNOFF_DIR")
        progress(f"corner {os.environ.get('SIGNOFF_CORNER')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}")
        params_set, fits, source = block_parameters(run_dir)
        seed = model_seed()

        # the model's own progress goes to stderr with the rest, stdout holds figures only
        with contextlib.redirect_stdout(sys.stderr):
            progress("calibrated run with the block parameters")
            figures = calibrated(params_set, os.path.join(run_dir, "model"), seed)
            progress(f"calibrated run with the first OTA at {FORCED_GAIN_DB:g} dB")
            forced = calibrated(forced_gain(params_set), os.path.join(run_dir, "model_gain36"), seed)
            progress(f"calibrated run with the first OTA at {FORCED_GAIN_DB:g} dB and the others at {FLOOR_GAIN_DB:g} dB")
            floor = calibrated(floor_gains(params_set), os.path.join(run_dir, "model_floor"), seed)
    except (BenchError, params.ParamsError, model_params.ModelParamsError, model_sim.ModelError) as error:
        for line in str(error).splitlines():
            progress(f"FAILED {line}")
        return 1

    printed = {
        "sndr_db": figures["sndr_db"],
        "hd3_dbc": figures["hd3_dbc"],
        "noise_db": figures["noise_db"],
        "calibration_cycles": figures["calibration_cycles"],
        "calibration_k": figures["calibration_k"],
        "calibration_loss_db": figures["calibration_loss_db"],
        "calibration_loss_noiseless_db": figures["calibration_loss_noiseless_db"],
        "best_k": figures["best_k"],
        "sndr_at_best_k_db": figures["sndr_at_best_k_db"],
        "sndr_best_db": figures["sndr_best_db"],
        "sndr_gain36_db": forced["sndr_db"],
        "calibration_k_gain36": forced["calibration_k"],
        "calibration_loss_gain36_db": forced["calibration_loss_db"],
        "sndr_r4_db": floor["sndr_db"],
        "calibration_k_r4": floor["calibration_k"],
        "best_k_r4": floor["best_k"],
        "calibration_loss_r4_db": floor["calibration_loss_db"],
        "sndr_70db_met": float(figures["sndr_db"] >= SNDR_YIELD_DB),
    }
    for name in ("int1_gain_mid_db", "int1_gain_pos_db", "int1_gain_neg_db", "int1_transfer_1", "int1_transfer_3",
                 "int1_parasitic_ratio", "int1_noise_v", "int2_transfer_1", "cmp1_offset_v", "cmp2_offset_v"):
        printed[name] = params_set[name]
    # the cycle fits of INT1 and INT2, each term with its standard error (0 for a dropped term)
    for n, fit in fits.items():
        for term in model_params.CYCLE_TERMS:
            printed[f"int{n}_fit_{term}"] = fit.values[term]
            printed[f"int{n}_fit_{term}_se"] = fit.errors.get(term, 0.0)
        printed[f"int{n}_fit_rms_v"] = fit.rms_v
        printed[f"int{n}_fit_cycles"] = fit.cycles
        printed[f"int{n}_fit_measured_cycles"] = fit.measured
    for name, value in printed.items():
        print(f"{name} = {value:.6g}", flush=True)
    progress(f"done in {time.monotonic() - started:.0f} s ({source} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
