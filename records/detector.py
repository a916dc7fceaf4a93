import numpy

from common import CORNERS, LEAKAGE, arguments, channels, figure, run

CAPACITANCES = numpy.round(numpy.arange(1.0, 4.01, 0.25), 3)
CHARGE = 2.0


def main():
    source, png = arguments("detector.py")
    models = channels(source)
    pyplot, plot, gain_axes = figure()
    noise_axes = gain_axes.twinx()
    print("| corner | C_det (pF) | gain at 2 fC (mV/fC) | ENC (e- rms) |")
    print("|---|---|---|---|")
    for corner in CORNERS:
        gains = [models[corner].gain(CHARGE, LEAKAGE, float(c)) for c in CAPACITANCES]
        encs = [models[corner].enc(float(c), LEAKAGE) for c in CAPACITANCES]
        for capacitance, gain, enc in zip(CAPACITANCES, gains, encs):
            if capacitance in (1.0, 2.0, 3.0, 4.0):
                print(f"| {corner} | {capacitance:g} | {gain:.2f} | {enc:.0f} |")
        line, = gain_axes.plot(CAPACITANCES, gains, marker=".", label=f"{corner} gain")
        noise_axes.plot(CAPACITANCES, encs, linestyle="--", color=line.get_color(),
                        label=f"{corner} ENC")
    gain_axes.set_xlabel("detector capacitance (pF)")
    gain_axes.set_ylabel("gain at 2 fC (mV/fC), solid")
    noise_axes.set_ylabel("ENC (e- rms), dashed")
    gain_axes.set_title("Model gain and ENC at 1 nA")
    gain_axes.legend(loc="center left", fontsize="small")
    plot.tight_layout()
    plot.savefig(png)


if __name__ == "__main__":
    run(main)
