import sys

import numpy

from common import CORNERS, LEAKAGE, arguments, channels, figure, run

sys.path.insert(0, str(__import__("common").ROOT / "benches"))
import inl  # noqa: E402

CHARGES = numpy.round(numpy.arange(0.5, 15.01, 0.5), 3)


def main():
    source, png = arguments("linearity.py")
    models = channels(source)
    pyplot, plot, axes = figure()
    print("| corner | slope (mV/fC) | worst charge (fC) | INL (% of 15 fC) |")
    print("|---|---|---|---|")
    for corner in CORNERS:
        heights = {float(charge): models[corner].height(float(charge), LEAKAGE) for charge in CHARGES}
        deviations, worst, value, slope = inl.nonlinearity(heights)
        print(f"| {corner} | {slope:.3f} | {worst:g} | {value:.3f} |")
        axes.plot(CHARGES, [100 * deviations[float(q)] / heights[15.0] for q in CHARGES],
                  marker=".", label=f"{corner}, INL {value:.2f}%")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("charge (fC)")
    axes.set_ylabel("deviation from the best line (% of 15 fC)")
    axes.set_title("Model linearity at 1 nA")
    axes.legend()
    plot.tight_layout()
    plot.savefig(png)


if __name__ == "__main__":
    run(main)
