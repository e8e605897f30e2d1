"""Model bench: every parameter deck at this corner, then the behavioural loop's SNDR and INL."""

import dataclasses
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model_params as decks  # noqa: E402
from model.spectrum import error_budget, figures  # noqa: E402

SEED = 20391
DESIGN_SWING = 0.6


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def extract(corner):
    """Parameters from the decks, with the printout of each deck's figures and time."""
    times = {}
    ratio, times["ratio"] = decks.ratio(corner)
    ota, times["ota"] = decks.ota_gain(corner)
    ladder, times["ladder"] = decks.ladder(corner)
    offsets, times["comparators"] = decks.comparator_offsets(corner)
    sha, times["sha"] = decks.sha_gain(corner)
    settling, times["settle"] = decks.settle(corner)
    offset, times["offset"] = decks.offset(corner)
    noise, times["noise"] = decks.noise(corner)

    high, low = decks.thresholds_from(ladder["tap_mv"], offsets["high_offset_mv"], offsets["low_offset_mv"])
    swing = decks.half_gain_swing(ota["table"])
    source = {
        "vref": "model_ladder: VREFP - VREFN at the MDAC in the operating point, the ladder loading rs_ref",
        "sha_gain": "model_sha: held output over input between x of +0.25 and -0.25 V, mean of both halves",
        "charge_gain": "model_ratio: C_samp / C_fb (ratio_fixture.inc), mean of both halves",
        "reference_gain": "model_ratio: C_dac / C_fb (ratio_fixture.inc), mean of both halves",
        "ota_gain": "model_ota: .ac gain at 1 Hz at five output levels (ota_fixture.inc)",
        "feedback_factor": "model_ratio: C_fb over the summing node's whole capacitance in p1",
        "slew_rate": ("model_settle: x at +VREF and -VREF with D of +1 and -1, the slower case's tail fitted as "
                      "slewing then one pole" + ("" if settling["delay"] > 0 else
                                                 ", no slewing seen, so the loop takes none")),
        "tau": "model_settle: errors at 150 and 250 ns after p1 starts, against the end of a 1 us p1",
        "amplify_time": "model_settle: p1 rising to p1e falling, where the SHA's sample ends",
        "threshold_high": "model_ladder tap plus model_comparators bisection of the upper comparator",
        "threshold_low": "model_ladder tap plus model_comparators bisection of the lower comparator",
        "offset": "model_offset: residue at x and D of zero where the SHA's sample ends, no mismatch",
        "noise_sample": "model_noise: .noise of the SHA sampling VIN and of the MDAC sampling x (estimate)",
        "noise_pass": "model_noise: .noise of the SHA sampling the residue and of the MDAC sampling x (estimate)",
        "swing": ("model_ota: output where the gain falls to half" if swing is not None else
                  f"design figure, +-{DESIGN_SWING} V: the gain stays above half to +-0.5 V, the table's end"),
    }
    parameters = decks.stage_parameters(
        ladder, ratio, ota, settling,
        sha_gain=sha["gain_250"],
        threshold_high=high,
        threshold_low=low,
        offset=offset["offset"],
        noise_sample=noise["sample"]["total"],
        noise_pass=noise["pass"]["total"],
        swing=swing if swing is not None else DESIGN_SWING,
        source=source,
    )
    return parameters, {"ratio": ratio, "ota": ota, "ladder": ladder, "offsets": offsets, "sha": sha,
                        "settling": settling, "noise": noise}, times


def print_parameters(parameters, found):
    print_figure("vref_mv", parameters.vref * 1000)
    print_figure("sha_gain", parameters.sha_gain)
    for key in ("gain_p_250", "gain_n_250", "gain_500"):
        print_figure(f"sha_{key}", found["sha"][key])
    print_figure("charge_gain", parameters.charge_gain)
    print_figure("reference_gain", parameters.reference_gain)
    for key in decks.CAPACITANCES:
        print_figure(f"{key}_ff", found["ratio"][key])
    print_figure("feedback_factor", parameters.feedback_factor)
    for key in decks.OTA_LEVELS:
        print_figure(f"ota_gain_db_{key}", found["ota"][f"gain_db_{key}"])
    print_figure("ota_bias_ua", found["ota"]["bias_ua"])
    if parameters.slew_rate < float("inf"):
        print_figure("slew_rate_v_per_us", parameters.slew_rate * 1e-6)
    print_figure("slew_rate_bound_v_per_us", found["settling"]["slew_rate_bound"] * 1e-6)
    print_figure("tau_ns", parameters.tau * 1e9)
    print_figure("slew_ns", found["settling"]["delay"] * 1e9)
    print_figure("settle_error_mv", found["settling"]["error_350"] * 1000)
    print_figure("settle_supply_start_ua", found["settling"]["supply_start_ua"])
    print_figure("amplify_time_ns", parameters.amplify_time * 1e9)
    print_figure("tap_mv", found["ladder"]["tap_mv"])
    print_figure("comparator_high_offset_mv", found["offsets"]["high_offset_mv"])
    print_figure("comparator_low_offset_mv", found["offsets"]["low_offset_mv"])
    print_figure("threshold_high_mv", parameters.threshold_high * 1000)
    print_figure("threshold_low_mv", parameters.threshold_low * 1000)
    print_figure("offset_mv", parameters.offset * 1000)
    print_figure("swing_v", parameters.swing)
    for name, text in parameters.source.items():
        print(f"source of {name}: {text}")


def print_noise(parameters, noise):
    print("noise: an estimate, from .noise of each phase's network at its operating point, "
          "integrated from a tenth of the clock rate to 100 GHz")
    for phase, parts in noise["phases"].items():
        for part, value in parts.items():
            print_figure(f"noise_{phase}_{part}_uvrms", value * 1e6)
    stage_gain = parameters.sha_gain * parameters.charge_gain
    for part in ("kt_c", "ota", "other", "total"):
        print_figure(f"noise_sample_{part}_uvrms", noise["sample"][part] * 1e6)
        print_figure(f"noise_pass_{part}_uvrms", noise["pass"][part] * 1e6)
        referred = decks.input_referred(noise["sample"][part], noise["pass"][part], stage_gain)
        name = "noise_uvrms" if part == "total" else f"noise_{part}_uvrms"
        print_figure(name, referred * 1e6)


def main():
    corner = decks.Corner.from_environment()
    parameters, found, times = extract(corner)
    print_parameters(parameters, found)
    print_noise(parameters, found["noise"])

    result = figures(parameters, np.random.default_rng(SEED))
    print_figure("sndr_db", result["sndr_db"])
    print_figure("enob", result["enob"])
    print_figure("sfdr_db", result["sfdr_db"])
    print_figure("inl_lsb", result["inl_lsb"])
    print_figure("dnl_lsb", result["dnl_lsb"])

    # the static errors and the noise, each referred to the input, against the SNDR
    budget = error_budget(parameters)
    for name, value in budget.parts.items():
        print_figure(f"budget_{name}_uvrms", value * 1e6)
    print_figure("budget_total_uvrms", budget.total_rms * 1e6)
    print_figure("budget_sndr_db", budget.sndr_db)

    # for the datasheet's plots, which rerun the model from these parameters and this seed
    saved = dataclasses.asdict(parameters) | {"seed": SEED}
    (corner.work / "parameters.json").write_text(json.dumps(saved, indent=1) + "\n")

    for name, seconds in times.items():
        print_figure(f"time_{name}_s", seconds)
    print_figure("time_decks_s", sum(times.values()))


if __name__ == "__main__":
    try:
        main()
    except decks.DeckError as error:
        sys.exit(f"model bench: {error}")
