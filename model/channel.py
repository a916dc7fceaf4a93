import numpy

from model import core, holder, noise, shaper
from model.parameters import ModelError

FC = 1e-15
NA = 1e-9

# The output pulse for a charge Q at leakage IL is the core's current into x through the shaper,
#   v(t) = r(Q_x) (h * i_x)(t),   Q_x = N A(Q, IL) Q
# where r is the shaper's large-signal ratio, measured peak over the linear H, at the charge
# reaching x. The holder supplies the rise dI = I_x(IL) - I_x(1 nA) of the DC current out of x,
# so the shaper keeps its operating point and the output rests at the held level, which moves by
# dI over the holder's DC gain. Over a pulse train the baseline follows the holder's state.


class Channel:
    def __init__(self, parameters):
        try:
            self.core = parameters["core"]
            self.shaping = parameters["shaper"]["linear"]
            self.large = parameters["shaper"]["large_signal"]
            self.rest = parameters["baseline"]
            self.holder = holder.Holder(parameters["holder"])
            self.noise = parameters["noise"]
            self.step = self.core["step"]
            self.pulses = self.core["pulses"]
            for name in ("detector", "input_capacitance", "white", "flicker", "leakage", "parallel",
                         "shaper_parallel", "shaper_series"):
                self.noise[name]
        except (KeyError, TypeError) as error:
            raise ModelError(f"parameters lack {error}") from None
        if not self.pulses:
            raise ModelError("the parameters hold no core pulse")
        self.leakages = sorted({pulse["leakage_na"] for pulse in self.pulses})

    # CORE
    def shape(self, charge, leakage):
        """Current into x per coulomb at the input, between the simulated charges and leakages."""
        if len(self.leakages) == 1 or leakage <= self.leakages[0]:
            return self._shape_at(charge, self.leakages[0])
        if leakage >= self.leakages[-1]:
            return self._shape_at(charge, self.leakages[-1])
        upper = next(value for value in self.leakages if value >= leakage)
        lower = max(value for value in self.leakages if value < leakage)
        weight = numpy.log(leakage / lower) / numpy.log(upper / lower)
        return (1 - weight) * self._shape_at(charge, lower) + weight * self._shape_at(charge, upper)

    def _shape_at(self, charge, leakage):
        rows = sorted((pulse["charge_fc"], pulse["shape"]) for pulse in self.pulses
                      if pulse["leakage_na"] == leakage)
        charges = [row[0] for row in rows]
        if charge <= charges[0]:
            return numpy.asarray(rows[0][1])
        if charge >= charges[-1]:
            return numpy.asarray(rows[-1][1])
        index = next(i for i, value in enumerate(charges) if value >= charge)
        low, high = charges[index - 1], charges[index]
        weight = (charge - low) / (high - low)
        return (1 - weight) * numpy.asarray(rows[index - 1][1]) + weight * numpy.asarray(rows[index][1])

    def rest_current(self, leakage):
        """DC current out of x at a leakage in nA, in nA."""
        return float(numpy.interp(leakage, self.rest["leakage_na"], self.rest["drawn_na"]))

    # OUTPUT
    def added(self, leakage):
        """DC current out of x above its level at the reference leakage, in amperes."""
        return (self.rest_current(leakage) - self.rest_current(self.rest["reference_na"])) * NA

    def baseline(self, leakage):
        """Output rest level in volts."""
        return self.holder.level(self.added(leakage))

    def ratio(self, charge_at_x):
        table = self.large
        return float(numpy.interp(charge_at_x, table["charge_fc"], table["ratio"]))

    def pulse(self, charge, leakage, detector_pf=None):
        """Output above the baseline in volts, on the core's grid from its pulse start."""
        current = self.shape(charge, leakage) * charge * FC
        if detector_pf is not None:
            current = self.retimed(current, self.rise(leakage, charge), detector_pf)
        linear = shaper.respond(current, self.step, self.shaping)
        charge_at_x = numpy.sum(current) * self.step / FC
        return self.ratio(charge_at_x) * linear

    def train(self, charge, leakage, starts, end, step=holder.STEP):
        """Output in volts from rest for pulses at the given starts, with the holder's response."""
        stride = int(round(step / self.step))
        if stride < 1 or abs(stride * self.step - step) > 1e-3 * step:
            raise ModelError(f"a train step of {step:.3g} s is not a multiple of {self.step:.3g} s")
        shape = self.pulse(charge, leakage)[::stride]
        time = numpy.arange(int(round(end / step)) + 1) * step
        pulses = numpy.zeros(time.size)
        for start in starts:
            first = int(round((start - self.core["before"]) / step))
            if first < 0 or first >= time.size:
                raise ModelError(f"a pulse at {start:.3g} s lies outside the train")
            span = min(shape.size, time.size - first)
            pulses[first:first + span] += shape[:span]
        output, _, _ = self.holder.respond(pulses, step, self.added(leakage))
        return time, output

    def baselines(self, charge, leakage, starts, window=(1e-6, 0.05e-6)):
        """Output ahead of each pulse of a train, averaged from window[0] to window[1] before it."""
        time, output = self.train(charge, leakage, starts, starts[-1] + window[1])
        return [core.level(time, output, start - window[0], start - window[1]) for start in starts]

    def height(self, charge, leakage, detector_pf=None):
        """Peak height in mV."""
        value, _ = shaper.peak(self.pulse(charge, leakage, detector_pf), self.step)
        return 1e3 * value

    def gain(self, charge, leakage, detector_pf=None):
        return self.height(charge, leakage, detector_pf) / charge

    # DETECTOR CAPACITANCE
    # The amplifier's rise grows with the capacitance at the input, tau_r = tau_r0 C_T / C_T0 with
    # C_T = C_det + C_in, so another detector moves the core's current through
    # (1 + s tau_r0) / (1 + s tau_r). The block runs hold C_det at the detector model's value.
    def rise_at(self, rise, detector_pf):
        reference = self.noise["detector"] + self.noise["input_capacitance"]
        return rise * (detector_pf * 1e-12 + self.noise["input_capacitance"]) / reference

    def retimed(self, current, rise, detector_pf):
        size = 1 << (2 * len(current) - 1).bit_length()
        omega = 2 * numpy.pi * numpy.fft.rfftfreq(size, self.step)
        change = (1 + 1j * omega * rise) / (1 + 1j * omega * self.rise_at(rise, detector_pf))
        return numpy.fft.irfft(numpy.fft.rfft(current, size) * change, size)[:len(current)]

    # NOISE
    def rise(self, leakage, charge=2.0):
        """The amplifier's rise time constant at the simulated leakage and charge nearest."""
        nearest = min(self.leakages, key=lambda value: abs(numpy.log(value / leakage)))
        rows = [(abs(pulse["charge_fc"] - charge), pulse["rise_s"]) for pulse in self.pulses
                if pulse["leakage_na"] == nearest]
        return min(rows)[1]

    def enc(self, detector_pf, leakage):
        """Equivalent noise charge in electrons rms."""
        rise = self.rise_at(self.rise(leakage), detector_pf)
        return noise.enc(self.noise, self.shaping, rise, detector_pf * 1e-12, leakage * NA)
