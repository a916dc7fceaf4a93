import cmath
import math
import os
import sys
from pathlib import Path

LOOPS = ("csa", "shaper", "vrep", "vgf", "holder", "holder_fast")


class ProbeError(Exception):
    pass


def read_probe(path):
    """Rows of (frequency, va1, vb1, ip2) from an ngspice wrdata file of one loop probe."""
    path = Path(path)
    if not path.is_file():
        raise ProbeError(f"{path}: no probe data")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ProbeError(f"{path}: fewer than two frequency points")
    header = lines[0]
    wanted = ("va1", "vb1", "ip2")
    columns = {}
    for name in wanted:
        matches = [index for index, token in enumerate(header) if token.split(".")[-1] == name]
        if len(matches) != 2:
            raise ProbeError(f"{path}: column {name} missing or not complex")
        columns[name] = matches[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ProbeError(f"{path}: line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ProbeError(f"{path}: line {number} is not numeric") from None
        point = [values[0]]
        for name in wanted:
            index = columns[name]
            point.append(complex(values[index], values[index + 1]))
        rows.append(tuple(point))
    frequencies = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise ProbeError(f"{path}: frequencies do not rise")
    return rows


def loop_gain(va1, vb1, ip2):
    """Return ratio from a voltage run (va1, vb1) and a current run (ip2) of the same probe.

    The probe is a 0 V source from the forward input b to the returning node a, and a unit
    current injected into a. Voltage and current loop gains combine as Middlebrook showed.
    """
    if vb1 == 0 or ip2 == 0:
        raise ProbeError("probe reads zero, the loop is not through it")
    voltage_gain = -va1 / vb1
    forward_current = -ip2
    return_current = 1 + ip2
    current_gain = return_current / forward_current
    denominator = voltage_gain + current_gain + 2
    if denominator == 0:
        raise ProbeError("probe runs are inconsistent")
    return (voltage_gain * current_gain - 1) / denominator


def phase_margin(frequencies, gains):
    """Smallest phase margin in degrees over the unity-gain crossings, and the crossing in Hz."""
    magnitudes = [abs(gain) for gain in gains]
    if any(magnitude == 0 for magnitude in magnitudes):
        raise ProbeError("loop gain is zero at some frequency")
    phases = [math.degrees(cmath.phase(gains[0]))]
    if abs(phases[0]) > 90:
        raise ProbeError("loop gain is not negative feedback at the lowest frequency")
    for gain in gains[1:]:
        phase = math.degrees(cmath.phase(gain))
        while phase - phases[-1] > 180:
            phase -= 360
        while phase - phases[-1] < -180:
            phase += 360
        phases.append(phase)
    crossings = []
    for index in range(len(gains) - 1):
        low, high = math.log10(magnitudes[index]), math.log10(magnitudes[index + 1])
        if (low >= 0) != (high >= 0):
            share = low / (low - high)
            log_f = math.log10(frequencies[index]) + share * (
                math.log10(frequencies[index + 1]) - math.log10(frequencies[index]))
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            # A loop whose phase leads first can cross a whole turn above the usual range
            phase -= 360 * math.ceil(phase / 360)
            crossings.append((180 + phase, 10 ** log_f))
    if not crossings:
        raise ProbeError("loop gain never crosses unity in the sweep")
    return min(crossings)


def main(arguments):
    """loopgain.py [FOLDER] [--only LOOP]: with --only, one loop's figures, printed without the
    loop's name (pm_deg, crossing_mhz), for a bench that probes that loop alone."""
    only = None
    if "--only" in arguments:
        at = arguments.index("--only")
        only = arguments[at + 1] if at + 1 < len(arguments) else None
        if only not in LOOPS:
            raise ProbeError(f"--only takes one of {', '.join(LOOPS)}")
        arguments = arguments[:at] + arguments[at + 2:]
    folder = Path(arguments[0]) if arguments else Path(os.environ.get("SIGNOFF_DIR", "."))
    for loop in [only] if only else LOOPS:
        rows = read_probe(folder / f"{loop}_loop.txt")
        gains = [loop_gain(va1, vb1, ip2) for _, va1, vb1, ip2 in rows]
        margin, crossing = phase_margin([row[0] for row in rows], gains)
        prefix = "" if only else f"{loop}_"
        print(f"{prefix}pm_deg = {margin:.2f}")
        print(f"{prefix}crossing_mhz = {crossing / 1e6:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ProbeError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        sys.exit(1)
