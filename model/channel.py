import numpy

from model import noise, shaper
from model.parameters import ModelError

FC = 1e-15
NA = 1e-9

# The output pulse for a charge Q at leakage IL is the core's current into x through the shaper,
#   v(t) = r(Q_x, dI) (h * i_x)(t),   Q_x = N A(Q, IL) Q
# where r is the shaper's large-signal ratio, measured peak over the linear H, at the charge
# reaching x and at the rise dI of the DC current out of x above its level at 1 nA. The output
# rests at V_b(dI), from the shaper run's DC steps, with dI = I_x(IL) - I_x(1 nA) from the core run.


class Channel:
    def __init__(self, parameters):
        try:
            self.core = parameters["core"]
            self.shaping = parameters["shaper"]["linear"]
            self.large = parameters["shaper"]["large_signal"]
            self.rest = parameters["baseline"]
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
    def baseline(self, leakage):
        """Output rest level in volts."""
        added = self.rest_current(leakage) - self.rest_current(self.rest["reference_na"])
        return float(numpy.interp(added, self.rest["added_na"], self.rest["vout_v"]))

    def ratio(self, charge_at_x, added):
        table = self.large
        low = numpy.interp(charge_at_x, table["charge_fc"], table["ratio"])
        high = numpy.interp(charge_at_x, table["top_charge_fc"], table["top_ratio"])
        weight = numpy.clip(added / table["top_added_na"], 0.0, 1.0)
        return float(low + weight * (high - low))

    def pulse(self, charge, leakage, detector_pf=None):
        """Output above the baseline in volts, on the core's grid from its pulse start."""
        current = self.shape(charge, leakage) * charge * FC
        if detector_pf is not None:
            current = self.retimed(current, self.rise(leakage, charge), detector_pf)
        linear = shaper.respond(current, self.step, self.shaping)
        charge_at_x = numpy.sum(current) * self.step / FC
        added = self.rest_current(leakage) - self.rest_current(self.rest["reference_na"])
        return self.ratio(charge_at_x, added) * linear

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
