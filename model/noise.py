import numpy

from model import shaper
from model.parameters import ModelError

ELECTRON = 1.602177e-19

# Noise at the input, as a current density in A^2/Hz
#   S(f) = i_p^2(IL) + (2 pi f)^2 (C_det + C_in)^2 (e_w^2 + e_f^2 / f)
# with the parallel density i_p^2 against leakage, the series white e_w^2 and series 1/f e_f^2 of
# the amplifier, and its input capacitance C_in. Each comes from the .noise runs of the core in the
# model bench, at two detector capacitances and three leakages.
BAND = (10e3, 5e6)


def fit_spectrum(frequency, density):
    """Parallel, series white and series 1/f coefficients of one input-referred spectrum.

    Returns (i_p^2, a, b) with S = i_p^2 + w^2 (a + b / f), where a = C_T^2 e_w^2 and
    b = C_T^2 e_f^2."""
    frequency = numpy.asarray(frequency, dtype=float)
    power = numpy.asarray(density, dtype=float) ** 2
    band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    if numpy.count_nonzero(band) < 6:
        raise ModelError("the noise spectrum has too few points in the shaping band")
    omega2 = (2 * numpy.pi * frequency[band]) ** 2
    design = numpy.column_stack([numpy.ones(omega2.size), omega2, omega2 / frequency[band]])
    weight = 1 / power[band]
    solution, *_ = numpy.linalg.lstsq(design * weight[:, None], power[band] * weight, rcond=None)
    if not numpy.all(solution[:2] > 0):
        raise ModelError(f"the noise fit gave {solution}, not positive densities")
    return tuple(float(value) for value in solution)


def series(first, second):
    """C_in, e_w^2 and e_f^2 from the fits at two detector capacitances (farads, (i_p^2, a, b))."""
    (c1, (_, a1, b1)), (c2, (_, a2, b2)) = first, second
    ratio = numpy.sqrt(a2 / a1)
    if not ratio > 1 or c2 <= c1:
        raise ModelError("series noise must grow with the detector capacitance")
    input_capacitance = (c2 - ratio * c1) / (ratio - 1)
    total = c1 + input_capacitance
    return float(input_capacitance), float(a1 / total ** 2), float(max(b1, 0.0) / total ** 2)


def density(frequency, parameters, detector, leakage):
    """S(f) in A^2/Hz at a detector capacitance (F) and leakage (A)."""
    frequency = numpy.asarray(frequency, dtype=float)
    parallel = numpy.interp(leakage, parameters["leakage"], parameters["parallel"])
    total = detector + parameters["input_capacitance"]
    omega2 = (2 * numpy.pi * frequency) ** 2
    return parallel + omega2 * total ** 2 * (parameters["white"] + parameters["flicker"] / frequency)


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
