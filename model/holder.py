import math

import numpy

from model.parameters import ModelError

# The baseline holder senses vout against vbl and feeds the current I into x. Its state is the
# limiter node g, the holder current and the transconductor's rate a, which lags its input
# through the poles of its two mirror nodes:
#   dg/dt = r_up (exp(-(g - g_ref) / V_s) - exp(-(vout - g_ref) / V_s))
#   v = g - vbl - u_0 - (I - I_0) / G
#   db/dt = (F(v) - b) / tau_1,   da/dt = (b - a) / tau_2,   dI/dt = a
#   F(v) = R+ tanh(k v / R+) for v > 0, R- tanh(k v / R-) for v < 0
# The limiter is a weak-inversion nfet: its forward current from vout into g saturates, so g
# rises at r_up (measured with g at g_ref), and its reverse current grows exponentially as vout
# drops under g, so g follows a drop quickly. u_0 is the held offset at the operating current
# I_0 and G the integrator's finite DC gain. The output is
#   vout = vbl + u_0 - R_dc (I - I_0) + pulses
# with R_dc from the shaper run's DC steps. Every other figure comes from the holder block run.
NAMES = ("vbl", "offset", "current", "gain", "rise", "slope", "reference", "rate", "slow_lag",
         "fast_lag", "positive", "negative", "output")
STEP = 10e-9


EXPONENT = 60.0  # beyond it the explicit step would carry g past vout anyway


def limiter(g, vout, parameters):
    """dg/dt in V/s."""
    reference, slope = parameters["vbl"] + parameters["reference"], parameters["slope"]
    forward = math.exp(min(-(g - reference) / slope, EXPONENT))
    reverse = math.exp(min(-(vout - reference) / slope, EXPONENT))
    return parameters["rise"] * (forward - reverse)


def drive(v, parameters):
    """The transconductor's settled rate of the holder current in A/s for an input v in volts."""
    limit = parameters["positive"] if v > 0 else parameters["negative"]
    return limit * math.tanh(parameters["rate"] * v / limit)


def check(parameters):
    try:
        values = {name: float(parameters[name]) for name in NAMES}
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"the holder lacks {error}") from None
    for name in NAMES:
        if name not in ("offset", "reference") and not values[name] > 0:
            raise ModelError(f"the holder's {name} is {values[name]:.3g}, not positive")
    return values


class Holder:
    def __init__(self, parameters):
        self.parameters = check(parameters)

    def level(self, added=0.0):
        """Output rest level in volts with a DC current added out of x (A) above the operating one."""
        p = self.parameters
        return p["vbl"] + p["offset"] + added / p["gain"]

    def respond(self, pulses, step=STEP, added=0.0):
        """Output, holder current and g from rest, for pulses above the baseline sampled every step."""
        p = self.parameters
        pulses = numpy.asarray(pulses, dtype=float)
        rest = self.level(added)
        held = p["current"] + added
        g, current, inner, rate = rest, held, 0.0, 0.0
        output, currents, limited = (numpy.empty(pulses.size) for _ in range(3))
        for index, pulse in enumerate(pulses):
            vout = rest - p["output"] * (current - held) + pulse
            output[index], currents[index], limited[index] = vout, current, g
            moved = g + step * limiter(g, vout, p)
            # explicit steps must not carry g across vout, where the limiter's current reverses
            g = min(moved, vout) if vout >= g else max(moved, vout)
            v = g - p["vbl"] - p["offset"] - (current - p["current"]) / p["gain"]
            inner += step * (drive(v, p) - inner) / p["slow_lag"]
            rate += step * (inner - rate) / p["fast_lag"]
            current += step * rate
        return output, currents, limited


# FITS TO THE HOLDER BLOCK RUN
def sweep(offsets, currents, operating):
    """u_0 where the swept holder current meets the operating current, and G there."""
    offsets = numpy.asarray(offsets, dtype=float)
    currents = numpy.asarray(currents, dtype=float)
    if offsets.size < 3 or offsets.shape != currents.shape:
        raise ModelError("the holder sweep needs three points or more")
    if not numpy.all(numpy.diff(currents) > 0):
        raise ModelError("the holder current does not rise with vout across the sweep")
    if not currents[0] <= operating <= currents[-1]:
        raise ModelError(f"the operating current {operating:.4g} A lies outside the sweep, "
                         f"{currents[0]:.4g} to {currents[-1]:.4g} A")
    offset = float(numpy.interp(operating, currents, offsets))
    index = min(max(int(numpy.searchsorted(currents, operating)), 1), offsets.size - 1)
    gain = (currents[index] - currents[index - 1]) / (offsets[index] - offsets[index - 1])
    return offset, float(gain)


def fit_limiter(time, g, vbl, start, stop, grid=0.2e-6):
    """r_up at the level where the ramp starts, V_s and that level above vbl, from a large step up."""
    time = numpy.asarray(time, dtype=float)
    if time[0] > start or time[-1] < stop or stop - start < 10 * grid:
        raise ModelError("the limiter ramp is not inside the record")
    sampled = numpy.arange(start, stop, grid)
    level = numpy.interp(sampled, time, g)
    rate = numpy.gradient(level, grid)
    if not numpy.all(rate > 0):
        raise ModelError("g does not rise throughout the large step up")
    slope, intercept = numpy.polyfit(level - level[0], numpy.log(rate), 1)
    if not slope < 0:
        raise ModelError(f"the limiter's rise does not slow as g rises (slope {slope:.3g} /V)")
    reference = float(level[0] - numpy.interp(sampled[0], time, vbl))
    return {"rise": float(math.exp(intercept)), "slope": float(-1 / slope), "reference": reference}


def lowpass(values, lag, step):
    """First-order lag from zero, one sample late, as the explicit steps of Holder.respond."""
    values = numpy.asarray(values, dtype=float)
    weight = -math.expm1(-step / lag) * numpy.exp(-numpy.arange(values.size) * step / lag)
    return numpy.concatenate([[0.0], numpy.convolve(values, weight)[:values.size - 1]])


def integrated(drive_input, lags, step):
    """The holder current's change for a settled rate drive_input through both lags."""
    return numpy.cumsum(lowpass(lowpass(drive_input, lags[0], step), lags[1], step)) * step


def golden(function, low, high, iterations=40):
    for _ in range(iterations):
        first, second = low + 0.382 * (high - low), low + 0.618 * (high - low)
        if function(first) < function(second):
            high = second
        else:
            low = first
    return (low + high) / 2


def fit_rate(step, drive_input, current, lags=numpy.geomspace(0.2e-6, 200e-6, 31)):
    """k and the two lags of a linear transconductor, from its input and the holder current."""
    drive_input = numpy.asarray(drive_input, dtype=float)
    change = numpy.asarray(current, dtype=float) - current[0]
    if drive_input.size < 20 or drive_input.shape != change.shape:
        raise ModelError("the rate fit needs equal input and current records")

    def solve(slow, fast):
        shape = integrated(drive_input, (slow, fast), step)
        norm = shape @ shape
        if not norm > 0:
            raise ModelError("the holder's input never left its offset")
        rate = (shape @ change) / norm
        residual = change - rate * shape
        return residual @ residual, rate

    grid = [(solve(slow, fast)[0], slow, fast) for slow in lags for fast in lags if fast <= slow]
    _, slow, fast = min(grid)
    if slow == lags[-1]:
        raise ModelError(f"the transconductor's lag lies at the end of its search, {slow:.3g} s")
    for _ in range(3):
        slow = math.exp(golden(lambda value: solve(math.exp(value), fast)[0],
                               math.log(slow / 1.6), math.log(slow * 1.6)))
        fast = math.exp(golden(lambda value: solve(slow, math.exp(value))[0],
                               math.log(fast / 1.6), math.log(min(fast * 1.6, slow))))
    error, rate = solve(slow, fast)
    if not rate > 0:
        raise ModelError(f"the holder current moves against its input ({rate:.3g} A/s/V)")
    spread = numpy.max(numpy.abs(change))
    return {"rate": float(rate), "slow_lag": float(slow), "fast_lag": float(fast),
            "fit_rms_pct": float(100 * math.sqrt(error / change.size) / spread)}


def driven(drive_input, rate, positive, negative):
    limit = numpy.where(drive_input > 0, positive, negative)
    return limit * numpy.tanh(rate * drive_input / limit)


def fit_limits(step, drive_input, current, rate, lags, iterations=30):
    """R+ and R- that fit the holder current best over a record from rest, with k and the lags known."""
    drive_input = numpy.asarray(drive_input, dtype=float)
    change = numpy.asarray(current, dtype=float) - current[0]
    reach = numpy.array([rate * max(float(numpy.max(sign * drive_input)), 0.0) for sign in (1, -1)])
    if not numpy.all(reach > 0):
        raise ModelError("the holder record needs large steps of either sign")
    scale = numpy.max(numpy.abs(change))

    def residual(logarithms):
        positive, negative = numpy.exp(logarithms)
        return (change - integrated(driven(drive_input, rate, positive, negative), lags, step)) / scale

    # Gauss-Newton on the logarithms, halving any step that does not lower the error
    values = numpy.log(2 * reach)
    error = residual(values)
    for _ in range(iterations):
        jacobian = numpy.column_stack([(residual(values + 1e-4 * unit) - error) / 1e-4
                                       for unit in numpy.eye(2)])
        change_of_values = numpy.linalg.lstsq(jacobian, -error, rcond=None)[0]
        for _ in range(20):
            trial = numpy.clip(values + change_of_values, numpy.log(0.05 * reach), numpy.log(100 * reach))
            trial_error = residual(trial)
            if trial_error @ trial_error < error @ error:
                break
            change_of_values /= 2
        else:
            break
        moved = numpy.max(numpy.abs(trial - values))
        values, error = trial, trial_error
        if moved < 1e-6:
            break
    limits = numpy.exp(values)
    for limit, bound, name in zip(limits, reach, ("positive", "negative")):
        if not 0.1 * bound < limit < 50 * bound:
            raise ModelError(f"the large {name} step shows no saturation of the holder rate")
    return float(limits[0]), float(limits[1])
