import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import inl  # noqa: E402
import model_decks as decks  # noqa: E402
import model_reads as reads  # noqa: E402
from model import channel, core  # noqa: E402
from model.parameters import ModelError, load, save  # noqa: E402

LONG_TRAIN = 3e-3
SETTLED_MV = 0.02  # largest change of the long train's baseline over its last 0.5 ms


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not value or not Path(value).is_file():
            raise ModelError(f"{name} names no file")
    if not folder.is_dir():
        raise ModelError("SIGNOFF_DIR names no folder")
    if not os.environ.get("PDK_ROOT"):
        raise ModelError("PDK_ROOT is not set")
    (folder / ".spiceinit").write_text(decks.SPICEINIT)
    return folder.resolve(), Path(header).resolve(), Path(netlist).resolve()


def rate_figures(model, train):
    """Baseline at 100 kHz from the model, and the model against the transistors' ten pulses."""
    rest = model.baseline(decks.BASE_LEAKAGE)
    tenth = model.baselines(decks.CHANNEL_CHARGE, decks.BASE_LEAKAGE, decks.train_starts(),
                            decks.BEFORE_PULSE)[-1]
    count = int(round(LONG_TRAIN / decks.TRAIN_PERIOD))
    starts = [decks.TRAIN_START + k * decks.TRAIN_PERIOD for k in range(count)]
    levels = model.baselines(decks.CHANNEL_CHARGE, decks.BASE_LEAKAGE, starts, decks.BEFORE_PULSE)
    earlier = levels[-1 - int(round(0.5e-3 / decks.TRAIN_PERIOD))]
    if abs(levels[-1] - earlier) > SETTLED_MV * 1e-3:
        raise ModelError(f"the long train's baseline still moves {1e3 * (levels[-1] - earlier):.3f} mV "
                         "over its last 0.5 ms")
    return {
        "rate_baseline_mv": 1e3 * (levels[-1] - rest),
        "rate_gain_pct": 100 * (train["train_last_height_mv"] / train["channel_height_mv"] - 1),
        "rate_model_mv": 1e3 * (tenth - train["train_last_base_v"]),
        "model_tenth_base_v": tenth,
        "transistor_tenth_base_v": train["train_last_base_v"],
        "model_rest_v": rest,
        "transistor_rest_v": train["train_rest_v"],
    }


def main():
    folder, header, netlist = run_folder()
    os.environ["PDK"] = "sky130A"

    # TRANSISTORS
    train = reads.train_figures(reads.simulate(folder, "channel", decks.channel_deck(header, netlist)))
    transistor = train["channel_height_mv"] / decks.CHANNEL_CHARGE
    rest = reads.rest_figures(reads.simulate(folder, "rest", decks.rest_deck(header, netlist)))

    # HOLDER
    offset = rest["rest_vout_v"] - rest["rest_vbl_v"]
    reads.simulate(folder, "holder_sweep",
                   decks.holder_sweep_deck(header, netlist, rest["rest_x_v"], offset))
    sweep = reads.read_columns(folder / "holder_sweep.txt", ["current"])
    offset, gain = reads.holder_sweep(sweep, rest["rest_holder_na"])
    reads.simulate(folder, "holder", decks.holder_deck(header, netlist, rest["rest_x_v"], offset))
    data = reads.read_columns(folder / "holder.txt", ["current", "g", "vbl", "vout"])
    held = reads.holder_parameters(data, offset, rest["rest_holder_na"], gain)

    # BLOCK RUNS
    reads.simulate(folder, "shaper", decks.shaper_deck(header, netlist, rest["rest_holder_na"]))
    linear, large, dc = reads.shaper_parameters(reads.read_columns(folder / "shaper.txt",
                                                                   ["drawn", "vout"]))
    reads.simulate(folder, "core", decks.core_deck(header, netlist))
    data = reads.read_columns(folder / "core.txt", ["drawn"])
    data["drawn"] = -data["drawn"]  # the source pushes into x what the core draws out of it
    pulses, drawn = reads.core_parameters(data)
    reads.simulate(folder, "noise", decks.noise_deck(header, netlist))
    reference = [pulse for pulse in pulses if pulse["charge_fc"] == 2.0][0]
    noises = reads.noise_parameters(folder, linear, reference["rise_s"])

    output = (dc["vout_v"][1] - dc["vout_v"][0]) / ((dc["added_na"][1] - dc["added_na"][0]) * decks.NA)
    parameters = {
        "corner": {name: os.environ.get(f"SIGNOFF_{name.upper()}", "") for name in
                   ("corner", "process", "vdd", "temp")},
        "core": {"step": core.STEP, "before": core.BEFORE, "copies": core.COPIES, "pulses": pulses},
        "shaper": {"linear": linear, "large_signal": large},
        "baseline": {**drawn, **dc},
        "holder": {"offset": offset, "current": rest["rest_holder_na"] * decks.NA, "gain": gain,
                   "output": output, **held},
        "noise": noises,
        "rest": rest,
        "transistor_gain_mv_fc": transistor,
    }
    save(folder / "model_parameters.json", parameters)

    # MODEL AGAINST TRANSISTORS
    model = channel.Channel(load(folder / "model_parameters.json"))
    heights = {charge: model.height(charge, decks.BASE_LEAKAGE) for charge in inl.CHARGES_FC.values()}
    _, worst, nonlinearity, _ = inl.nonlinearity(heights)
    gain_15fc = heights[decks.CHANNEL_CHARGE] / decks.CHANNEL_CHARGE
    results = {
        "model_gain_mv_fc": gain_15fc,
        "transistor_gain_mv_fc": transistor,
        "gain_error_pct": 100 * abs(gain_15fc / transistor - 1),
        "inl_pct": nonlinearity,
        "inl_worst_fc": worst,
        "model_gain_2fc_mv_fc": model.gain(2.0, decks.BASE_LEAKAGE),
        "model_gain_15fc_10na_mv_fc": model.gain(15.0, 10.0),
        "rise_ns": 1e9 * model.rise(decks.BASE_LEAKAGE),
        "input_pf": 1e12 * noises["input_capacitance"],
        "series_white_nv": 1e9 * noises["white"] ** 0.5,
        "parallel_1na_fa": 1e15 * noises["parallel"][0] ** 0.5,
        "shaper_parallel_fa": 1e15 * noises["shaper_parallel"] ** 0.5,
        "tail_1na_pct": 100 * pulses[0]["tail"],
        "tail_10na_pct": 100 * pulses[-1]["tail"],
        "baseline_1na_v": model.baseline(1.0),
        "baseline_10na_v": model.baseline(10.0),
        "enc_e": model.enc(decks.DETECTOR_PF, decks.BASE_LEAKAGE),
        "holder_offset_mv": 1e3 * offset,
        "holder_gain_na_mv": gain * 1e-3 / decks.NA,
        "holder_current_na": rest["rest_holder_na"],
        "holder_rise_mv_us": held["rise"] * 1e-3,
        "holder_slope_mv": 1e3 * held["slope"],
        "holder_rate_na_ms_mv": held["rate"] * 1e3,
        "holder_slow_lag_us": 1e6 * held["slow_lag"],
        "holder_fast_lag_us": 1e6 * held["fast_lag"],
        "holder_positive_na_us": held["positive"] * 1e-6 / decks.NA,
        "holder_negative_na_us": held["negative"] * 1e-6 / decks.NA,
        "holder_output_mv_na": output * decks.NA * 1e3,
        **rate_figures(model, train),
    }
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
