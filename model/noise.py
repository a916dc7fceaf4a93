import numpy

from model import shaper
from model.parameters import ModelError

ELECTRON = 1.602177e-19

# Noise at the input, as a current density in A^2/Hz
#   S(f) = i_p^2(IL) + (2 pi f)^2 (C_det + C_in)^2 (e_w^2 + e_f^2 / f) + i_s^2 + (2 pi f)^2 q_s^2
# with the parallel density i_p^2 against leakage, the series white e_w^2 and series 1/f e_f^2 of
# the amplifier, and its input capacitance C_in. Each comes from the .noise runs of the core in the
# model bench, at two detector capacitances and three leakages. The shaper and buffer add i_s^2
# (R1 and the level shift at x) and q_s^2 (the op amp's voltage noise on the capacitance at x),
# both divided by N^2, from a .noise run of the channel at 2 pF and 1 nA less that of the core.
SERIES_BAND = (30e3, 5e6)
SHAPER_BAND = (10e3, 2e6)
CAPACITANCE_BAND = (3e6, 10e6)


def input_capacitance(frequency, first, second):
    """C_in from the spectra (A^2/Hz) at two detector capacitances, where series noise rules."""
    (c1, s1), (c2, s2) = first, second
    band = (frequency >= CAPACITANCE_BAND[0]) & (frequency <= CAPACITANCE_BAND[1])
    if numpy.count_nonzero(band) < 3 or c2 <= c1:
        raise ModelError("C_in needs two detector capacitances and points above 3 MHz")
    ratio = float(numpy.median(numpy.sqrt(s2[band] / s1[band])))
    if not 1 < ratio < c2 / c1:
        raise ModelError(f"series noise grows {ratio:.3f} times from {c1:.3g} F to {c2:.3g} F")
    return (c2 - ratio * c1) / (ratio - 1)


def series_density(frequency, first, second, capacitance):
    """The series voltage density e^2(f) in V^2/Hz, from the growth of S with C_det."""
    (c1, s1), (c2, s2) = first, second
    omega2 = (2 * numpy.pi * frequency) ** 2
    return (s2 - s1) / (omega2 * ((c2 + capacitance) ** 2 - (c1 + capacitance) ** 2))


def fit_series(frequency, series):
    """e_w^2 and e_f^2 of e^2(f) = e_w^2 + e_f^2 / f, relative least squares in the shaping band."""
    band = (frequency >= SERIES_BAND[0]) & (frequency <= SERIES_BAND[1])
    if numpy.count_nonzero(band) < 6:
        raise ModelError("the series density has too few points in the shaping band")
    design = numpy.column_stack([numpy.ones(numpy.count_nonzero(band)), 1 / frequency[band]])
    weight = 1 / numpy.abs(series[band])
    solution, *_ = numpy.linalg.lstsq(design * weight[:, None], series[band] * weight, rcond=None)
    if solution[1] < 0:
        # a falling density, not 1/f, so only the white part is kept
        solution = numpy.array([numpy.sum(weight) / numpy.sum(weight ** 2), 0.0])
    if not solution[0] > 0:
        raise ModelError(f"the series white density came out {solution[0]:.3g} V^2/Hz")
    return float(solution[0]), float(solution[1])


def parallel_density(frequency, spectrum, series, capacitance, weight):
    """i_p^2 in A^2/Hz: what is left of S after the series part, averaged with the shaping weight."""
    omega2 = (2 * numpy.pi * frequency) ** 2
    left = spectrum - omega2 * capacitance ** 2 * series
    value = numpy.trapezoid(left * weight, frequency) / numpy.trapezoid(weight, frequency)
    if not value > 0:
        raise ModelError(f"the parallel density came out {value:.3g} A^2/Hz")
    return float(value)


def fit_shaper(frequency, other):
    """i_s^2 and q_s^2 of other(f) = i_s^2 + w^2 q_s^2, relative least squares in the shaping band."""
    band = (frequency >= SHAPER_BAND[0]) & (frequency <= SHAPER_BAND[1])
    if numpy.count_nonzero(band) < 6 or not numpy.all(other[band] > 0):
        raise ModelError("the channel's noise must exceed the core's in the shaping band")
    omega2 = (2 * numpy.pi * frequency[band]) ** 2
    design = numpy.column_stack([numpy.ones(omega2.size), omega2])
    weight = 1 / other[band]
    solution, *_ = numpy.linalg.lstsq(design * weight[:, None], other[band] * weight, rcond=None)
    if not numpy.all(solution >= 0):
        raise ModelError(f"the shaper's noise fit gave {solution}, not two densities")
    return float(solution[0]), float(solution[1])


def shaping_weight(frequency, shaping, rise):
    return numpy.abs(shaper.transfer(frequency, shaping) / (1 + 2j * numpy.pi * frequency * rise)) ** 2


def density(frequency, parameters, detector, leakage):
    """S(f) in A^2/Hz at a detector capacitance (F) and leakage (A)."""
    frequency = numpy.asarray(frequency, dtype=float)
    parallel = numpy.interp(leakage, parameters["leakage"], parameters["parallel"])
    total = detector + parameters["input_capacitance"]
    omega2 = (2 * numpy.pi * frequency) ** 2
    series = omega2 * total ** 2 * (parameters["white"] + parameters["flicker"] / frequency)
    return parallel + series + parameters["shaper_parallel"] + omega2 * parameters["shaper_series"]


def enc(parameters, shaping, rise, detector, leakage):
    """Equivalent noise charge in electrons through the shaper and the amplifier's rise."""
    frequency = numpy.logspace(1, 9, 4000)
    response = shaper.transfer(frequency, shaping) / (1 + 2j * numpy.pi * frequency * rise)
    power = density(frequency, parameters, detector, leakage) * numpy.abs(response) ** 2
    output = numpy.sqrt(numpy.trapezoid(power, frequency))
    step = 1e-9
    time = numpy.arange(int(10e-6 / step)) * step
    # charge of each step of the first-order rise, so that a rise shorter than a step still holds it
    current = numpy.exp(-time / rise) * -numpy.expm1(-step / rise) / step
    height, _ = shaper.peak(shaper.respond(current, step, shaping), step)
    return float(output / height / ELECTRON)
