import re
import sys
from pathlib import Path

CHARGES_FC = {
    "height_0p5fc": 0.5,
    "height_1fc": 1.0,
    "height_2fc": 2.0,
    "height_4fc": 4.0,
    "height_8fc": 8.0,
    "height_15fc": 15.0,
}
FULL_SCALE = "height_15fc"
LINE = re.compile(r"^\s*(height_\w+)\s*=\s*(\S+)\s*$")


class LinearityError(Exception):
    pass


def read_heights(path):
    """Peak heights in mV by charge in fC, from the log of the linearity bench."""
    path = Path(path)
    if not path.is_file():
        raise LinearityError(f"{path}: no log of the linearity bench")
    heights = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in CHARGES_FC:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise LinearityError(f"{path}: {name} reads {text!r}") from None
        if name in heights:
            raise LinearityError(f"{path}: {name} is printed twice")
        if not value > 0:
            raise LinearityError(f"{path}: {name} is {value}, not a pulse")
        heights[name] = value
    missing = [name for name in CHARGES_FC if name not in heights]
    if missing:
        raise LinearityError(f"{path}: no {', '.join(missing)}")
    return {CHARGES_FC[name]: value for name, value in heights.items()}


def fit_line(points):
    """Least-squares slope and intercept through (charge, height) points."""
    count = len(points)
    if count < 3:
        raise LinearityError("a straight line needs at least three heights to judge")
    mean_q = sum(q for q, _ in points) / count
    mean_h = sum(h for _, h in points) / count
    spread = sum((q - mean_q) ** 2 for q, _ in points)
    if spread == 0:
        raise LinearityError("every height is at the same charge")
    slope = sum((q - mean_q) * (h - mean_h) for q, h in points) / spread
    return slope, mean_h - slope * mean_q


def nonlinearity(heights, full_scale_fc=15.0):
    """Deviations from the best line by charge, and the largest in % of the full-scale height."""
    if full_scale_fc not in heights:
        raise LinearityError(f"no height at the full scale of {full_scale_fc} fC")
    points = sorted(heights.items())
    slope, intercept = fit_line(points)
    deviations = {q: h - (slope * q + intercept) for q, h in points}
    worst = max(deviations, key=lambda q: abs(deviations[q]))
    inl = 100 * abs(deviations[worst]) / heights[full_scale_fc]
    return deviations, worst, inl, slope


def main(arguments):
    if len(arguments) != 1:
        raise LinearityError("usage: inl.py LOG")
    heights = read_heights(arguments[0])
    deviations, worst, inl, slope = nonlinearity(heights, CHARGES_FC[FULL_SCALE])
    print("| charge (fC) | height (mV) | deviation (mV) |")
    print("|---|---|---|")
    for charge in sorted(heights):
        print(f"| {charge:g} | {heights[charge]:.3f} | {deviations[charge]:+.4f} |")
    print(f"slope_mv_per_fc = {slope:.4f}")
    print(f"worst_fc = {worst:g}")
    print(f"inl_pct = {inl:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LinearityError as error:
        print(f"inl: {error}", file=sys.stderr)
        sys.exit(1)
