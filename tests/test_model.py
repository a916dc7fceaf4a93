import json
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel, core, noise, shaper  # noqa: E402
from model.parameters import ModelError, load, save  # noqa: E402

CASES = ROOT / "tests" / "cases"
ELECTRON = 1.602177e-19
TAU = 200e-9


def cr_rc2(gain=4e12, tau=TAU, rise=1e-12):
    """Equal time constants and no amplifier rise, the textbook CR-RC2."""
    return {"gain": gain, "tau1": tau, "tau_a": rise, "tau2": tau, "tau3": tau}


# SHAPER
def test_cr_rc2_peak_and_time_have_their_closed_form():
    step = 1e-9
    height, time = shaper.peak(shaper.impulse(cr_rc2(), step), step)
    assert height == pytest.approx(2 * math.exp(-2) * 4e12, rel=2e-3)
    assert time == pytest.approx(2 * TAU, rel=5e-3)


def test_dc_current_gives_gain_times_tau1():
    step = 2e-9
    output = shaper.respond(numpy.full(5000, 1e-9), step, cr_rc2(), settle=0)
    assert output[-1] == pytest.approx(4e12 * TAU * 1e-9, rel=1e-3)


def test_charge_drawn_the_other_way_gives_a_negative_pulse():
    step = 1e-9
    forward = shaper.impulse(cr_rc2(), step)
    backward = shaper.respond(-numpy.eye(1, 10000)[0] / step, step, cr_rc2())
    assert numpy.allclose(backward, -forward)


def test_fit_recovers_a_known_shaper():
    step = 2e-9
    time = numpy.arange(2500) * step
    current = numpy.where(time < 20e-9, 1e-15 / 20e-9, 0.0)
    known = {"gain": 4.5e12, "tau1": 320e-9, "tau_a": 35e-9, "tau2": 180e-9, "tau3": 60e-9}
    output = shaper.respond(current, step, known)
    fitted = shaper.fit(current, output, step, (4e12, 300e-9, 40e-9, 190e-9, 60e-9))
    assert fitted["fit_rms_pct"] < 0.1
    assert fitted["gain"] * fitted["tau1"] == pytest.approx(known["gain"] * known["tau1"], rel=0.01)
    height, _ = shaper.peak(shaper.respond(current, step, fitted), step)
    assert height == pytest.approx(shaper.peak(output, step)[0], rel=1e-3)


def test_fit_refuses_a_flat_record():
    with pytest.raises(ModelError):
        shaper.fit(numpy.zeros(200), numpy.zeros(200), 1e-9, (4e12, 3e-7, 4e-8, 2e-7, 6e-8))


def test_peak_at_the_end_of_its_window_fails():
    with pytest.raises(ModelError):
        shaper.peak(numpy.linspace(0, 1, 50), 1e-9)


# CORE
def exponential_pulse(charge, transfer, rise, tail=0.0, tail_tau=3e-6, window=6e-6):
    """Current into x for a charge: the detector's centre, then a first-order rise and a tail."""
    time = numpy.arange(int(round((window + core.BEFORE) / core.STEP))) * core.STEP - core.BEFORE
    delayed = time - round(core.DETECTOR_DELAY / core.STEP) * core.STEP
    total = core.COPIES * transfer * charge

    def first_order(tau):
        # the charge of each step, so that a rise shorter than a step keeps its area
        share = numpy.exp(-numpy.clip(delayed, 0, None) / tau) * -numpy.expm1(-core.STEP / tau)
        return numpy.where(delayed >= 0, share / core.STEP, 0.0)

    return total * ((1 - tail) * first_order(rise) + tail * first_order(tail_tau))


def test_core_figures_of_a_known_pulse():
    current = exponential_pulse(15e-15, 0.95, 100e-9, tail=0.01, tail_tau=1e-6, window=20e-6)
    figures = core.figures(current, 15e-15)
    assert figures["transfer"] == pytest.approx(0.95, rel=2e-3)
    assert figures["rise"] == pytest.approx(100e-9, rel=0.1)
    assert figures["tail"] == pytest.approx(0.01 * math.exp(-2e-6 / 1e-6), rel=0.05)


def test_core_rise_is_the_first_order_time_constant():
    figures = core.figures(exponential_pulse(2e-15, 1.0, 120e-9), 2e-15)
    assert figures["rise"] == pytest.approx(120e-9, rel=0.02)
    assert figures["tail"] == pytest.approx(0.0, abs=1e-6)


def test_core_pulse_of_the_wrong_sign_fails():
    with pytest.raises(ModelError):
        core.figures(-exponential_pulse(2e-15, 1.0, 120e-9), 2e-15)


def test_core_pulse_removes_a_sloping_rest_level():
    step = 5e-9
    time = numpy.arange(0, 20e-6, step)
    rest = 16e-9 + 1e-3 * (time - 10e-6)
    pulse = numpy.where((time >= 10e-6) & (time < 10.02e-6), 1e-6, 0.0)
    above, level = core.pulse(time, rest + pulse, 10e-6, 2e-6)
    assert level == pytest.approx(16e-9, rel=1e-3)
    assert numpy.sum(above) * core.STEP == pytest.approx(20e-15, rel=0.05)


def test_resample_outside_the_record_fails():
    with pytest.raises(ModelError):
        core.resample(numpy.array([0.0, 1e-6]), numpy.array([0.0, 1.0]), 0.0, 2e-6)


# NOISE
def spectra(parallel=1e-27, white=3e-17, flicker=2e-12, input_capacitance=1.4e-12):
    frequency = numpy.logspace(3, 8, 101)
    omega2 = (2 * numpy.pi * frequency) ** 2
    runs = [(detector, parallel + omega2 * (detector + input_capacitance) ** 2
             * (white + flicker / frequency)) for detector in (2e-12, 4e-12)]
    return frequency, runs


def test_noise_decomposition_recovers_the_three_densities():
    frequency, runs = spectra()
    capacitance = noise.input_capacitance(frequency, *runs)
    assert capacitance == pytest.approx(1.4e-12, rel=0.01)
    series = noise.series_density(frequency, *runs, capacitance)
    white, flicker = noise.fit_series(frequency, series)
    assert white == pytest.approx(3e-17, rel=0.02)
    assert flicker == pytest.approx(2e-12, rel=0.05)
    weight = noise.shaping_weight(frequency, cr_rc2(), 1e-7)
    parallel = noise.parallel_density(frequency, runs[0][1], series, 2e-12 + capacitance, weight)
    assert parallel == pytest.approx(1e-27, rel=0.02)


def test_noise_runs_in_the_wrong_order_fail():
    frequency, runs = spectra()
    with pytest.raises(ModelError):
        noise.input_capacitance(frequency, runs[1], runs[0])


def test_series_noise_that_does_not_grow_with_capacitance_fails():
    frequency, runs = spectra()
    with pytest.raises(ModelError):
        noise.input_capacitance(frequency, runs[0], (4e-12, runs[0][1]))


def test_shaper_noise_fit_recovers_its_two_terms():
    frequency = numpy.logspace(3, 8, 101)
    other = 4e-28 + (2 * numpy.pi * frequency) ** 2 * 9e-41
    assert noise.fit_shaper(frequency, other) == pytest.approx((4e-28, 9e-41), rel=1e-6)


def test_channel_noise_below_the_core_noise_fails():
    frequency = numpy.logspace(3, 8, 101)
    with pytest.raises(ModelError):
        noise.fit_shaper(frequency, numpy.full(101, -1e-28))


def test_shaper_noise_adds_to_the_enc_in_quadrature():
    density = 2 * ELECTRON * 1e-9
    alone = noise.enc(enc_parameters(parallel=density), cr_rc2(), 1e-11, 2e-12, 1e-9)
    parameters = enc_parameters(parallel=density)
    parameters["shaper_parallel"] = 3 * density
    both = noise.enc(parameters, cr_rc2(), 1e-11, 2e-12, 1e-9)
    assert both == pytest.approx(2 * alone, rel=1e-6)


def enc_parameters(parallel=0.0, white=0.0):
    return {"detector": 2e-12, "input_capacitance": 0.0, "white": white, "flicker": 0.0,
            "shaper_parallel": 0.0, "shaper_series": 0.0,
            "leakage": [1e-9, 10e-9], "parallel": [parallel, parallel]}


def test_enc_of_parallel_noise_has_the_cr_rc2_closed_form():
    density = 2 * ELECTRON * 1e-9
    value = noise.enc(enc_parameters(parallel=density), cr_rc2(), 1e-11, 2e-12, 1e-9)
    expected = math.sqrt(3 * math.exp(4) / 128 * density * TAU) / ELECTRON
    assert value == pytest.approx(expected, rel=0.01)


def test_enc_of_series_noise_has_the_cr_rc2_closed_form():
    white, detector = (3e-9) ** 2, 2e-12
    value = noise.enc(enc_parameters(white=white), cr_rc2(), 1e-11, detector, 1e-9)
    expected = math.sqrt(math.exp(4) / 128 * white * detector ** 2 / TAU) / ELECTRON
    assert value == pytest.approx(expected, rel=0.01)


# CHANNEL
def synthetic_parameters(transfers=None, ratios=(1.0, 1.0)):
    transfers = transfers or {(1.0, 1.0): 1.0, (4.0, 1.0): 0.9, (1.0, 10.0): 0.8}
    pulses = []
    for (charge, leakage), transfer in transfers.items():
        current = exponential_pulse(charge * 1e-15, transfer, 1e-10, window=5e-6)
        pulses.append({"charge_fc": charge, "leakage_na": leakage, "transfer": transfer,
                       "rise_s": 1e-10, "tail": 0.0, "shape": list(current / (charge * 1e-15))})
    return {
        "corner": {"corner": "tt"},
        "core": {"step": core.STEP, "before": core.BEFORE, "copies": 16, "pulses": pulses},
        "shaper": {"linear": cr_rc2(),
                   "large_signal": {"charge_fc": [8.0, 240.0], "ratio": list(ratios)}},
        "baseline": {"leakage_na": [1.0, 10.0], "drawn_na": [16.0, 160.0], "reference_na": 1.0,
                     "added_na": [0.0, 144.0], "vout_v": [0.5, 0.7]},
        "holder": holder_parameters(),
        "noise": enc_parameters(parallel=2 * ELECTRON * 1e-9),
    }


def holder_parameters(**changes):
    """A holder near the one at tt, with 1.44e-4 A/V of DC gain, so 144 nA moves it by 1 mV."""
    values = {"vbl": 0.733, "offset": 2e-3, "current": 336e-9, "gain": 1.44e-4, "rise": 4.2e3,
              "slope": 0.031, "reference": 2e-3, "rate": 5.7e-3, "slow_lag": 16e-6,
              "fast_lag": 5e-6, "positive": 6e-4, "negative": 5e-4, "output": 1.4e6}
    values.update(changes)
    return values


def test_channel_height_is_16_charges_through_the_shaper():
    model = channel.Channel(synthetic_parameters())
    expected = 16 * 1.0 * 1e-15 * 2 * math.exp(-2) * 4e12 * 1e3
    assert model.height(1.0, 1.0) == pytest.approx(expected, rel=3e-3)
    assert model.gain(1.0, 1.0) == pytest.approx(expected, rel=3e-3)


def test_channel_interpolates_between_charges_and_leakages():
    model = channel.Channel(synthetic_parameters())
    unit = 16 * 1e-15 * 2 * math.exp(-2) * 4e12 * 1e3
    assert model.gain(2.5, 1.0) == pytest.approx(0.95 * unit, rel=3e-3)
    assert model.gain(1.0, math.sqrt(10.0)) == pytest.approx(0.9 * unit * 1.05, rel=0.06)
    assert model.gain(1.0, 10.0) < model.gain(1.0, 1.0)


def test_large_signal_ratio_follows_the_charge_at_x_in_both_orders():
    for ratios in ((1.0, 1.02), (1.02, 1.0)):
        flat = {(1.0, 1.0): 1.0, (4.0, 1.0): 1.0}
        model = channel.Channel(synthetic_parameters(transfers=flat, ratios=ratios))
        small, large = model.gain(0.5, 1.0), model.gain(15.0, 1.0)
        assert (large > small) == (ratios[1] > ratios[0])


def test_baseline_is_the_held_level_moved_by_the_added_current_over_the_gain():
    model = channel.Channel(synthetic_parameters())
    assert model.baseline(1.0) == pytest.approx(0.735)
    assert model.baseline(10.0) == pytest.approx(0.736)
    assert model.baseline(5.5) == pytest.approx(0.7355)


def test_train_lowers_the_baseline_by_the_mean_of_the_pulses():
    # With a limiter that g follows within a nanosecond and a linear transconductor, the mean of vout returns
    # to the held level, so the baseline falls by K tau1 Q_x f, less 1 / (1 + R G).
    parameters = synthetic_parameters()
    parameters["holder"] = holder_parameters(rise=1e9, slope=1.0, positive=1.0, negative=1.0)
    model = channel.Channel(parameters)
    starts = [1.5e-6 + 10e-6 * k for k in range(300)]
    levels = model.baselines(1.0, 1.0, starts)
    loop = 1.4e6 * 1.44e-4
    expected = -4e12 * TAU * 16e-15 / 10e-6 * loop / (1 + loop)
    assert levels[-1] - model.baseline(1.0) == pytest.approx(expected, rel=0.02)
    assert levels[0] == pytest.approx(model.baseline(1.0), abs=1e-9)


def test_slow_limiter_lowers_the_baseline_less_than_a_fast_one():
    fast = synthetic_parameters()
    fast["holder"] = holder_parameters(rise=1e9, slope=1.0)
    starts = [1.5e-6 + 10e-6 * k for k in range(200)]
    shifts = [channel.Channel(parameters).baselines(1.0, 1.0, starts)[-1] - 0.735
              for parameters in (synthetic_parameters(), fast)]
    assert shifts[1] < shifts[0] < 0


def test_train_step_off_the_core_grid_fails():
    model = channel.Channel(synthetic_parameters())
    with pytest.raises(ModelError):
        model.train(1.0, 1.0, [1e-6], 5e-6, step=3e-9)
    with pytest.raises(ModelError):
        model.train(1.0, 1.0, [9e-6], 5e-6)


def test_larger_detector_slows_the_rise_and_lowers_the_gain():
    parameters = synthetic_parameters()
    parameters["noise"]["input_capacitance"] = 1e-12
    for pulse in parameters["core"]["pulses"]:
        current = exponential_pulse(pulse["charge_fc"] * 1e-15, pulse["transfer"], 100e-9)
        pulse["shape"] = list(current / (pulse["charge_fc"] * 1e-15))
        pulse["rise_s"] = 100e-9
    model = channel.Channel(parameters)
    assert model.rise_at(100e-9, 5.0) == pytest.approx(200e-9)
    assert model.gain(1.0, 1.0, 2.0) == pytest.approx(model.gain(1.0, 1.0), rel=1e-3)
    slower = 16 * 1e-15 * numpy.exp(-numpy.arange(5000) * 1e-9 / 200e-9) * -numpy.expm1(-1e-9 / 200e-9) / 1e-9
    expected = 1e3 * shaper.peak(shaper.respond(slower, 1e-9, cr_rc2()), 1e-9)[0]
    assert model.height(1.0, 1.0, 5.0) == pytest.approx(expected, rel=5e-3)
    assert model.enc(4.0, 1.0) > model.enc(1.0, 1.0)


def test_channel_without_core_pulses_fails():
    parameters = synthetic_parameters()
    parameters["core"]["pulses"] = []
    with pytest.raises(ModelError):
        channel.Channel(parameters)
    del parameters["core"]
    with pytest.raises(ModelError):
        channel.Channel(parameters)


def test_channel_without_its_holder_fails():
    parameters = synthetic_parameters()
    del parameters["holder"]["rate"]
    with pytest.raises(ModelError):
        channel.Channel(parameters)
    del parameters["holder"]
    with pytest.raises(ModelError):
        channel.Channel(parameters)


# PARAMETER FILE
def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model_parameters.json"
    save(path, synthetic_parameters())
    model = channel.Channel(load(path))
    assert model.height(1.0, 1.0) > 0


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        load(tmp_path / "model_parameters.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(ModelError):
        load(CASES / "model_parameters_garbled.json")


@pytest.mark.parametrize("section", ["noise", "holder"])
def test_parameter_file_without_a_section_fails(tmp_path, section):
    parameters = synthetic_parameters()
    del parameters[section]
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(ModelError):
        load(path)


def test_parameter_file_with_a_nan_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(synthetic_parameters()).replace("0.7]", "NaN]"))
    with pytest.raises(ModelError):
        load(path)
