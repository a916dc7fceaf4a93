import numpy

from common import LEAKAGE, DETECTOR_PF, arguments, channels, figure, run
from model import shaper

ELECTRON = 1.602177e-19
PAIR_EV = 3.62
LINE_KEV = 59.54  # Am-241 gamma, absorbed in full
LINE_SHARE = 0.3  # the rest is a flat continuum from CONTINUUM_KEV
CONTINUUM_KEV = (5.0, 55.0)
RATE = 5e3  # events per second
EVENTS = 100_000
SEED = 1
WINDOW = 1.5e-6  # peak search after each event
TEMPLATES = numpy.linspace(0.1, 6.0, 60)  # fC


def charge_fc(kev):
    return kev * 1e3 / PAIR_EV * ELECTRON / 1e-15


def main():
    source, png = arguments("spectrum.py")
    model = channels(source, ("tt",))["tt"]
    generator = numpy.random.default_rng(SEED)

    # EVENTS
    times = numpy.cumsum(generator.exponential(1 / RATE, EVENTS))
    energies = numpy.where(generator.random(EVENTS) < LINE_SHARE, LINE_KEV,
                           generator.uniform(*CONTINUUM_KEV, EVENTS))
    charges = charge_fc(energies)

    # PULSES OF THE MODEL, WITH ITS TAIL
    templates = numpy.array([model.pulse(float(q), LEAKAGE) / q for q in TEMPLATES])
    step = model.step
    span = templates.shape[1] * step
    peaks = numpy.array([shaper.peak(template, step)[0] for template in templates])
    gain = model.height(charge_fc(LINE_KEV), LEAKAGE) / charge_fc(LINE_KEV)  # mV/fC
    sigma = model.enc(DETECTOR_PF, LEAKAGE) * ELECTRON / 1e-15 * gain  # mV

    # PEAK HEIGHTS WITH PILE-UP AND NOISE
    heights = numpy.empty(EVENTS)
    piled = 0
    search = int(WINDOW / step)
    for i, (time, charge) in enumerate(zip(times, charges)):
        nearest = numpy.abs(TEMPLATES - charge).argmin()
        low = numpy.searchsorted(times, time - span)
        high = numpy.searchsorted(times, time + WINDOW)
        if high - low == 1:
            heights[i] = 1e3 * charge * numpy.interp(charge, TEMPLATES, peaks)
            continue
        piled += 1
        start = int(round(model.core["before"] / step))
        total = numpy.zeros(search)
        for j in range(low, high):
            offset = int(round((time - times[j]) / step)) + start
            index = numpy.arange(search) + offset
            inside = (index >= 0) & (index < templates.shape[1])
            template = templates[numpy.abs(TEMPLATES - charges[j]).argmin()]
            total[inside] += charges[j] * template[index[inside]]
        heights[i] = 1e3 * total.max()
    heights += generator.normal(0.0, sigma, EVENTS)
    measured = heights / gain / charge_fc(LINE_KEV) * LINE_KEV

    # LINE
    spread = model.enc(DETECTOR_PF, LEAKAGE) * PAIR_EV / 1e3  # keV rms
    expected = 2.355 * spread
    centre = float(numpy.mean(measured[numpy.abs(measured - LINE_KEV) < 3 * spread]))
    inside = measured[numpy.abs(measured - centre) < 3 * spread]
    fwhm = 2.355 * float(numpy.std(inside)) / 0.9865  # the rms of a Gaussian cut at 3 sigma
    above = float(numpy.mean(measured > centre + 3 * spread))
    print("| figure | value |")
    print("|---|---|")
    print(f"| events | {EVENTS} |")
    print(f"| rate | {RATE:.0f} /s |")
    print(f"| events with another within the pulse | {100 * piled / EVENTS:.2f}% |")
    print(f"| line centroid | {centre:.2f} keV |")
    print(f"| line FWHM, from the events | {fwhm:.2f} keV |")
    print(f"| line FWHM, 2.355 ENC | {expected:.2f} keV |")
    print(f"| events more than 3 sigma above the line | {100 * above:.2f}% |")

    pyplot, plot, axes = figure()
    axes.hist(measured, bins=numpy.arange(0, 130, 0.5), histtype="step")
    axes.set_yscale("log")
    axes.set_xlabel("energy (keV), from the peak height")
    axes.set_ylabel("events per 0.5 keV")
    axes.set_title(f"Model spectrum, {EVENTS} events at {RATE / 1e3:.0f} kHz, tt, 1 nA")
    plot.tight_layout()
    plot.savefig(png)


if __name__ == "__main__":
    run(main)
