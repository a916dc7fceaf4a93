import numpy

from common import LEAKAGE, arguments, channels, figure, run

CHARGE = 15.0
PERIOD = 10e-6
FIRST = 1.5e-6
SPAN = 3e-3
LISTED = (1, 2, 5, 10, 20, 50, 100, 300)  # pulses whose baseline goes into the table


def main():
    source, png = arguments("train.py")
    model = channels(source, ("tt",))["tt"]
    starts = [FIRST + PERIOD * k for k in range(int(round(SPAN / PERIOD)))]
    rest = model.baseline(LEAKAGE)
    shift = 1e3 * (numpy.array(model.baselines(CHARGE, LEAKAGE, starts)) - rest)
    print("| pulse | time (us) | baseline less rest (mV) |")
    print("|---|---|---|")
    for pulse in LISTED:
        print(f"| {pulse} | {1e6 * starts[pulse - 1]:.1f} | {shift[pulse - 1]:.3f} |")

    pyplot, plot, axes = figure()
    axes.plot(1e3 * numpy.array(starts), shift, marker=".", markersize=3, linewidth=0.8)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("time from the first pulse (ms)")
    axes.set_ylabel("baseline ahead of each pulse less rest (mV)")
    axes.set_title(f"Model baseline, {CHARGE:g} fC at {1e-3 / PERIOD:g} kHz, tt, 1 nA")
    plot.tight_layout()
    plot.savefig(png)


if __name__ == "__main__":
    run(main)
