import numpy

from model.parameters import ModelError

# The shaper takes the current drawn out of x to vout as
#   H(s) = K tau1 / ((1 + s tau1) (1 + s tau_a) (1 + s tau2) (1 + s tau3))
# K is the follower gain over C1, tau1 is R1 C1, tau_a the op amp's closed-loop rise, and tau2,
# tau3 the two poles of the R2 C2 R3 C3 ladder. A charge q drawn out of x within the rise gives the
# CR-RC2 pulse q h(t), and a DC current I lifts the output by K tau1 I. Every figure is fitted to
# the shaper block run of the model bench.
NAMES = ("gain", "tau1", "tau_a", "tau2", "tau3")


def transfer(frequency, parameters):
    """H(j 2 pi f) in volts per ampere."""
    s = 2j * numpy.pi * numpy.asarray(frequency, dtype=float)
    gain, tau1, tau_a, tau2, tau3 = (parameters[name] for name in NAMES)
    return gain * tau1 / ((1 + s * tau1) * (1 + s * tau_a) * (1 + s * tau2) * (1 + s * tau3))


def respond(current, step, parameters, settle=10e-6):
    """Output in volts for a current in amperes sampled every step, starting from rest."""
    current = numpy.asarray(current, dtype=float)
    length = len(current) + int(settle / step)
    size = 1 << (length - 1).bit_length()
    frequency = numpy.fft.rfftfreq(size, step)
    spectrum = numpy.fft.rfft(current, size) * transfer(frequency, parameters)
    # the samples are the integral over each step, so the response is the charge response
    return numpy.fft.irfft(spectrum, size)[:len(current)]


def impulse(parameters, step=1e-9, span=10e-6):
    """Output in volts per coulomb for a charge drawn at t = 0, on a grid of step."""
    current = numpy.zeros(int(span / step))
    current[0] = 1 / step
    return respond(current, step, parameters)


def peak(waveform, step):
    """Largest value and its time, refined by a parabola through the three samples around it."""
    waveform = numpy.asarray(waveform, dtype=float)
    if len(waveform) < 3:
        raise ModelError("a waveform needs three samples for its peak")
    index = int(numpy.argmax(waveform))
    if index == 0 or index == len(waveform) - 1:
        raise ModelError("the peak lies at the end of its window")
    left, middle, right = waveform[index - 1:index + 2]
    curvature = left - 2 * middle + right
    shift = 0.0 if curvature == 0 else 0.5 * (left - right) / curvature
    return middle - 0.25 * (left - right) * shift, (index + shift) * step


def fit(current, output, step, start, iterations=60):
    """Fit H to one response: the current drawn out of x and the output above its rest level."""
    current = numpy.asarray(current, dtype=float)
    output = numpy.asarray(output, dtype=float)
    if current.shape != output.shape or len(current) < 50:
        raise ModelError("the shaper fit needs equal current and output records")
    scale = numpy.max(numpy.abs(output))
    if not scale > 0:
        raise ModelError("the shaper run gave no pulse")
    guess = {name: value for name, value in zip(NAMES, start)}
    values = numpy.log(numpy.array([guess[name] for name in NAMES]))

    def residual(logs):
        parameters = dict(zip(NAMES, numpy.exp(logs)))
        return (respond(current, step, parameters) - output) / scale

    error = residual(values)
    damping = 1e-2
    for _ in range(iterations):
        jacobian = numpy.empty((len(error), len(values)))
        for i in range(len(values)):
            moved = values.copy()
            moved[i] += 1e-4
            jacobian[:, i] = (residual(moved) - error) / 1e-4
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            change = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal) + 1e-12),
                                        -gradient)
            trial = values + change
            trial_error = residual(trial)
            if trial_error @ trial_error < error @ error:
                values, error = trial, trial_error
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                break
        if damping > 1e9 or numpy.max(numpy.abs(change)) < 1e-7:
            break
    parameters = dict(zip(NAMES, (float(value) for value in numpy.exp(values))))
    parameters["fit_rms_pct"] = float(100 * numpy.sqrt(numpy.mean(error ** 2)))
    return parameters
