import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import holder  # noqa: E402
from model.parameters import ModelError  # noqa: E402


def parameters(**changes):
    """A holder near the one at tt: 4 mV/us limiter, 5.7 nA/ms per mV, 16 and 5 us lags."""
    values = {"vbl": 0.733, "offset": 1.7e-3, "current": 336e-9, "gain": 1.4e-4, "rise": 4.2e3,
              "slope": 0.031, "reference": 1.7e-3, "rate": 5.7e-3, "slow_lag": 16e-6,
              "fast_lag": 5e-6, "positive": 6e-4, "negative": 5e-4, "output": 1.4e6}
    values.update(changes)
    return values


# LIMITER
def test_limiter_rises_at_r_up_and_falls_with_its_small_signal_time_constant():
    p = parameters()
    rest = p["vbl"] + p["reference"]
    assert holder.limiter(rest, rest + 0.4, p) == pytest.approx(4.2e3, rel=1e-4)
    assert holder.limiter(rest + 0.031, rest + 0.4, p) == pytest.approx(4.2e3 / math.e, rel=1e-4)
    # near vout, g settles with V_s / r_up = 7.4 us from either side
    for sign in (1, -1):
        rate = holder.limiter(rest + sign * 1e-5, rest, p)
        assert rate == pytest.approx(-sign * 1e-5 * 4.2e3 / 0.031, rel=1e-3)
    assert holder.limiter(rest, rest - 0.1, p) < -20 * 4.2e3


def test_limiter_fit_recovers_a_known_ramp():
    time = numpy.linspace(0, 50e-6, 2001)
    vbl = numpy.full(time.size, 0.733)
    ramp = 0.735 + 0.031 * numpy.log(1 + 4.2e3 * time / 0.031)
    fitted = holder.fit_limiter(time, ramp, vbl, 0.0, 45e-6)
    assert fitted["rise"] == pytest.approx(4.2e3, rel=0.01)
    assert fitted["slope"] == pytest.approx(0.031, rel=0.01)
    assert fitted["reference"] == pytest.approx(2e-3, abs=1e-6)


def test_limiter_fit_of_a_falling_or_short_record_fails():
    time = numpy.linspace(0, 50e-6, 2001)
    vbl = numpy.full(time.size, 0.733)
    with pytest.raises(ModelError):
        holder.fit_limiter(time, 0.74 - 100 * time, vbl, 0.0, 45e-6)
    with pytest.raises(ModelError):
        holder.fit_limiter(time, 0.74 + 100 * time, vbl, 0.0, 60e-6)


# TRANSCONDUCTOR
@pytest.mark.parametrize("positive, negative", [(6e-4, 3e-4), (3e-4, 6e-4)])
def test_drive_has_slope_k_and_saturates_at_its_own_limit_on_each_side(positive, negative):
    p = parameters(positive=positive, negative=negative)
    assert holder.drive(1e-6, p) == pytest.approx(5.7e-9, rel=1e-4)
    assert holder.drive(-1e-6, p) == pytest.approx(-5.7e-9, rel=1e-4)
    assert holder.drive(1.0, p) == pytest.approx(positive, rel=1e-6)
    assert holder.drive(-1.0, p) == pytest.approx(-negative, rel=1e-6)


def test_rate_fit_recovers_k_and_both_lags():
    step = 0.1e-6
    time = numpy.arange(1000) * step
    drive_input = numpy.where(time < 50e-6, 3e-3, -3e-3)
    current = 336e-9 + 5.7e-3 * holder.integrated(drive_input, (16e-6, 5e-6), step)
    fitted = holder.fit_rate(step, drive_input, current)
    assert fitted["rate"] == pytest.approx(5.7e-3, rel=0.01)
    assert fitted["slow_lag"] == pytest.approx(16e-6, rel=0.03)
    assert fitted["fast_lag"] == pytest.approx(5e-6, rel=0.05)
    assert fitted["fit_rms_pct"] < 0.1


def test_rate_fit_of_a_current_moving_against_its_input_fails():
    step = 0.1e-6
    drive_input = numpy.full(500, 3e-3)
    current = 336e-9 - 5.7e-3 * holder.integrated(drive_input, (16e-6, 5e-6), step)
    with pytest.raises(ModelError):
        holder.fit_rate(step, drive_input, current)
    with pytest.raises(ModelError):
        holder.fit_rate(step, drive_input, current[:-1])


@pytest.mark.parametrize("positive, negative", [(6e-4, 4e-4), (4e-4, 6e-4)])
def test_limit_fit_recovers_unequal_limits_in_either_order(positive, negative):
    step = 0.1e-6
    time = numpy.arange(2000) * step
    drive_input = numpy.where(time < 100e-6, 0.1, -0.1)
    lags = (16e-6, 5e-6)
    rates = holder.driven(drive_input, 5.7e-3, positive, negative)
    current = 336e-9 + holder.integrated(rates, lags, step)
    assert holder.fit_limits(step, drive_input, current, 5.7e-3, lags) == pytest.approx(
        (positive, negative), rel=0.01)


def test_limit_fit_needs_steps_of_either_sign():
    step = 0.1e-6
    drive_input = numpy.full(500, 0.1)
    current = 336e-9 + holder.integrated(drive_input * 5.7e-3, (16e-6, 5e-6), step)
    with pytest.raises(ModelError):
        holder.fit_limits(step, drive_input, current, 5.7e-3, (16e-6, 5e-6))


# DC SWEEP
def test_sweep_gives_the_offset_at_the_operating_current_and_the_gain():
    offsets = numpy.linspace(1e-3, 2.5e-3, 31)
    currents = 200e-9 + 1.4e-4 * (offsets - 1e-3)
    offset, gain = holder.sweep(offsets, currents, 336e-9)
    assert offset == pytest.approx(1e-3 + 136e-9 / 1.4e-4, rel=1e-6)
    assert gain == pytest.approx(1.4e-4, rel=1e-6)


def test_sweep_outside_its_range_or_falling_fails():
    offsets = numpy.linspace(1e-3, 2.5e-3, 31)
    currents = 200e-9 + 1.4e-4 * (offsets - 1e-3)
    with pytest.raises(ModelError):
        holder.sweep(offsets, currents, 500e-9)
    with pytest.raises(ModelError):
        holder.sweep(offsets, currents[::-1], 336e-9)


# CLOSED LOOP
def test_holder_at_rest_stays_at_its_level():
    model = holder.Holder(parameters())
    output, current, _ = model.respond(numpy.zeros(2000))
    assert output == pytest.approx(numpy.full(2000, 0.7347), abs=1e-9)
    assert current == pytest.approx(numpy.full(2000, 336e-9), rel=1e-9)


def test_held_level_moves_by_the_added_current_over_the_gain():
    model = holder.Holder(parameters())
    assert model.level() == pytest.approx(0.7347)
    assert model.level(144e-9) == pytest.approx(0.7347 + 144e-9 / 1.4e-4)


def test_a_dc_shift_at_the_output_is_held_to_one_part_in_one_plus_r_g():
    # vout = level - R dI + d and g - vbl - u_0 = dI / G settle at dI = d / (R + 1/G)
    model = holder.Holder(parameters(output=1e6, gain=1e-4))
    output, current, _ = model.respond(numpy.full(int(3e-3 / holder.STEP), 10e-3))
    assert output[-1] - model.level() == pytest.approx(10e-3 / 101, rel=0.01)
    assert current[-1] - 336e-9 == pytest.approx(10e-3 / (1e6 + 1e4), rel=0.01)


def test_open_loop_integrator_ramps_at_k_times_its_input():
    # a tiny R_dc opens the loop, so the current ramps at k d once both lags have settled
    model = holder.Holder(parameters(output=1e-3, gain=1e3, positive=1.0, negative=1.0))
    output, current, _ = model.respond(numpy.full(int(200e-6 / holder.STEP), 2e-3))
    late = slice(-5000, None)
    slope = numpy.polyfit(numpy.arange(5000) * holder.STEP, current[late], 1)[0]
    assert slope == pytest.approx(5.7e-3 * 2e-3, rel=0.01)


@pytest.mark.parametrize("name, value", [("rate", -5.7e-3), ("slow_lag", 0.0), ("gain", "x"),
                                         ("output", None)])
def test_holder_with_a_bad_or_missing_figure_fails(name, value):
    with pytest.raises(ModelError):
        holder.Holder(parameters(**{name: value}))
    values = parameters()
    del values[name]
    with pytest.raises(ModelError):
        holder.Holder(values)
