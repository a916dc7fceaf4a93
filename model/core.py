import numpy

from model.parameters import ModelError

# The core delivers into x, which the shaper holds at vrep, the current
#   i_x(t) = N A(Q, IL) Q p(t; Q, IL)
# with N = 16 copies, A the charge transfer of the amplifier (its ballistic deficit and its
# large-signal nonlinearity) and p a pulse of unit area. p rises with the amplifier's time
# constant tau_r and ends in the residual pole-zero tail, a fraction epsilon(IL) of the charge that
# arrives more than TAIL_START after the pulse. At rest the core draws I_x(IL) out of x. Each of
# these comes from the core block run of the model bench, with x held at vrep.
COPIES = 16
STEP = 2e-9
BEFORE = 0.2e-6
TAIL_START = 2e-6
DETECTOR_DELAY = 11e-9  # centre of the 20 ns detector pulse


def resample(time, values, start, stop, step=STEP):
    """Values on a uniform grid from start to stop, linear between the simulator's points."""
    time = numpy.asarray(time, dtype=float)
    if time[0] > start or time[-1] < stop:
        raise ModelError(f"the record covers {time[0]:.3g} to {time[-1]:.3g} s, "
                         f"not {start:.3g} to {stop:.3g} s")
    grid = start + step * numpy.arange(int(round((stop - start) / step)) + 1)
    return grid, numpy.interp(grid, time, values)


def level(time, values, start, stop):
    """Mean over a window, from the simulator's points."""
    grid, sampled = resample(time, values, start, stop, (stop - start) / 200)
    return float(numpy.mean(sampled))


def pulse(time, values, start, window):
    """A record above its rest level, from BEFORE ahead of a pulse for window, and that level.

    The rest level is a line through the 1.5 us ahead of the pulse, because the last of the
    previous pulse may still be settling there."""
    quiet, before = resample(time, values, start - 1.55e-6, start - 0.05e-6, 10e-9)
    slope, offset = numpy.polyfit(quiet - start, before, 1)
    grid, sampled = resample(time, values, start - BEFORE, start + window)
    return sampled - (offset + slope * (grid - start)), float(offset)


def figures(current, charge):
    """Charge transfer into x, rise time constant and tail fraction of one pulse."""
    current = numpy.asarray(current, dtype=float)
    time = numpy.arange(len(current)) * STEP - BEFORE
    delivered = float(numpy.sum(current) * STEP)
    if not delivered > 0:
        raise ModelError(f"the core delivered {delivered:.3g} C for {charge:.3g} C, not a pulse")
    fast = time < TAIL_START
    fast_charge = numpy.sum(current[fast]) * STEP
    rise = float(numpy.sum(current[fast] * time[fast]) * STEP / fast_charge - DETECTOR_DELAY)
    tail = float(1 - fast_charge / delivered)
    return {"transfer": delivered / (COPIES * charge), "rise": rise, "tail": tail}
