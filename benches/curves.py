import math
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ["tt", "ss_cold", "ff_hot"]
CHARGES_FC = [0.5, 1.0, 2.0, 4.0, 8.0, 15.0]
INJECTIONS_S = [10e-6, 20e-6, 30e-6, 40e-6, 50e-6, 60e-6]
LEAKAGES_NA = [0, 1, 2, 5, 10, 15, 20]
SUPPLY_NODES = ["vout", "vin", "csa", "x", "o", "sh", "vgf", "vrep"]
PSRR_FREQUENCIES_HZ = [1e3, 100e3, 1e6]
OP_TOLERANCE_V = 5e-3
SETTLE_TOLERANCE_V = 1e-3
FIGURE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)$")


class CurveError(Exception):
    pass


# READING RUNS

def read_table(path):
    """Columns of a wrdata file by name; a name written twice is the real and imaginary part."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no data file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise CurveError(f"{path}: empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(text) for text in line.split()]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(names):
            raise CurveError(f"{path}:{number}: {len(row)} values under {len(names)} names")
        rows.append(row)
    if len(rows) < 2:
        raise CurveError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: a value is not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise CurveError(f"{path}: {names[0]} does not rise")

    columns = {names[0]: data[:, 0]}
    index = 1
    while index < len(names):
        name = name_of(names[index])
        if name in columns:
            raise CurveError(f"{path}: {name} is written twice")
        if index + 1 < len(names) and names[index + 1] == names[index]:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def name_of(vector):
    """vout1 for v(vout1)."""
    match = re.fullmatch(r"v\((.+)\)", vector)
    return match.group(1) if match else vector


def read_figures(path):
    """Figures that a deck echoes as name = number, from its run log."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no run log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        if re.match(r"^\s*error", line, re.I):
            raise CurveError(f"{path}: {line.strip()}")
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise CurveError(f"{path}: {name} reads {text!r}") from None
        if not math.isfinite(value):
            raise CurveError(f"{path}: {name} is {text}")
        if name in figures:
            raise CurveError(f"{path}: {name} is printed twice")
        figures[name] = value
    return figures


def require(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise CurveError(f"{path}: no {', '.join(missing)}")
    return [figures[name] for name in names]


# MEASUREMENTS

def window(time, values, start, end):
    selected = values[(time >= start) & (time <= end)]
    if selected.size == 0:
        raise CurveError(f"no samples from {start:g} to {end:g} s")
    return selected


def average(time, values, start, end):
    return float(np.mean(window(time, values, start, end)))


def pulse_height(time, values, injection, before=2e-6, after=4e-6):
    """Peak less the baseline just before the charge arrives, in volts; a pulse is positive."""
    base = average(time, values, injection - before, injection)
    height = float(np.max(window(time, values, injection, injection + after))) - base
    if not height > 0:
        raise CurveError(f"no positive pulse after {injection:g} s")
    return height


def crossing(time, values, level, rising, start=0.0):
    """First time after start that values cross level in the given direction, interpolated."""
    for index in np.nonzero(time >= start)[0][1:]:
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            fraction = (level - low) / (high - low)
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    edge = "rise" if rising else "fall"
    raise CurveError(f"no {edge} through {level:g} after {start:g} s")


def rejection_db(frequency, transfer, at):
    """Supply rejection in dB (positive when vout moves less than VDDA) at a frequency."""
    if not frequency[0] <= at <= frequency[-1]:
        raise CurveError(f"{at:g} Hz is outside the sweep")
    gain_db = 20 * np.log10(np.abs(transfer))
    return float(-np.interp(math.log10(at), np.log10(frequency), gain_db))


def worst_difference(first, second):
    """Name and size of the largest difference between two sets of levels with the same names."""
    if set(first) != set(second):
        raise CurveError(f"levels differ in names: {sorted(set(first) ^ set(second))}")
    if not first:
        raise CurveError("no levels to compare")
    name = max(first, key=lambda key: abs(first[key] - second[key]))
    return name, abs(first[name] - second[name])


def worst_drift(time, columns, names, end, span=2e-6):
    """Name and size of the largest change of mean level between the last two spans."""
    drifts = {}
    for name in names:
        early = average(time, columns[name], end - 2 * span, end - span)
        late = average(time, columns[name], end - span, end)
        drifts[name] = abs(late - early)
    name = max(drifts, key=drifts.get)
    return name, drifts[name]


def capacitance_pf(name):
    match = re.fullmatch(r"enc_e_(\d+(?:\.\d+)?)p", name)
    return float(match.group(1)) if match else None


# RUNS OF MAKE CURVES

def run_folder(root, group, bench, corner):
    return Path(root) / group / "spec" / bench / corner


def measure(root):
    results = {"pulse": {}, "gain": {}, "baseline": {}, "lines": []}
    lines = results["lines"]

    for corner in CORNERS:
        folder = run_folder(root, "corners", "pulse", corner)
        read_figures(folder / "run.log")
        table = read_table(folder / "pulse.dat")
        time, vout = table["time"], table["vout"]
        gains = {}
        for charge, injection in zip(CHARGES_FC, INJECTIONS_S):
            gains[charge] = pulse_height(time, vout, injection) * 1e3 / charge
        results["gain"][corner] = gains
        shapes = {}
        for charge, injection in zip(CHARGES_FC, INJECTIONS_S):
            if charge in (2.0, 15.0):
                base = average(time, vout, injection - 2e-6, injection)
                selected = (time >= injection - 1e-6) & (time <= injection + 5e-6)
                shapes[charge] = ((time[selected] - injection) * 1e6, (vout[selected] - base) * 1e3)
        results["pulse"][corner] = shapes
        lines.append(f"gain_2fc_{corner}_mv_per_fc = {gains[2.0]:.2f}")
        lines.append(f"gain_15fc_{corner}_mv_per_fc = {gains[15.0]:.2f}")

        folder = run_folder(root, "corners", "rest", corner)
        read_figures(folder / "run.log")
        table = read_table(folder / "rest.dat")
        names = [f"vout{leakage}" for leakage in LEAKAGES_NA]
        missing = [name for name in names if name not in table]
        if missing:
            raise CurveError(f"{folder / 'rest.dat'}: no {', '.join(missing)}")
        end = float(table["time"][-1])
        name, drift = worst_drift(table["time"], table, names, end)
        if drift > SETTLE_TOLERANCE_V:
            raise CurveError(f"{folder}: {name} still moves {drift * 1e3:.2f} mV at the end")
        results["baseline"][corner] = {
            leakage: average(table["time"], table[f"vout{leakage}"], end - 2e-6, end) * 1e3
            for leakage in LEAKAGES_NA}
        for leakage in (0, 10, 20):
            lines.append(f"baseline_{leakage}na_{corner}_mv = {results['baseline'][corner][leakage]:.1f}")
        lines.append(f"baseline_drift_{corner}_mv = {drift * 1e3:.3f} ({name})")

    folder = run_folder(root, "typical", "enc", "tt")
    figures = read_figures(folder / "run.log")
    enc = {capacitance_pf(name): value for name, value in figures.items()
           if capacitance_pf(name) is not None}
    if len(enc) < 2 or 1.0 not in enc or 4.0 not in enc:
        raise CurveError(f"{folder / 'run.log'}: ENC is missing at 1 or 4 pF")
    results["enc"] = dict(sorted(enc.items()))
    for capacitance in (1.0, 2.0, 4.0):
        if capacitance in enc:
            lines.append(f"enc_{capacitance:g}pf_e = {enc[capacitance]:.1f}")

    folder = run_folder(root, "typical", "wakeup", "tt")
    read_figures(folder / "run.log")
    table = read_table(folder / "wake.dat")
    half = float(np.max(table["pd"])) / 2
    pd_fall = crossing(table["time"], table["pd"], half, rising=False)
    ready_rise = crossing(table["time"], table["ready"], half, rising=True, start=pd_fall)
    results["wake"] = {"time_us": (table["time"] - pd_fall) * 1e6,
                       "ready": table["ready"], "vout1": table["vout1"] * 1e3,
                       "vout10": table["vout10"] * 1e3, "ready_us": (ready_rise - pd_fall) * 1e6}
    lines.append(f"wake_ready_us = {results['wake']['ready_us']:.2f}")

    folder = run_folder(root, "typical", "supply", "tt")
    figures = read_figures(folder / "run.log")
    for channel, return_name in (("a", "vssa"), ("b", "vdda")):
        nodes = [f"vout{channel}" if node == "vout" else
                 f"vin{channel}" if node == "vin" else f"xdut{channel}.{node}" for node in SUPPLY_NODES]
        rest = dict(zip(nodes, require(figures, [f"rest_{node}" for node in nodes], folder)))
        op = dict(zip(nodes, require(figures, [f"op_{node}" for node in nodes], folder)))
        name, difference = worst_difference(rest, op)
        if difference > OP_TOLERANCE_V:
            raise CurveError(f"{folder}: the .op of {name} is {difference * 1e3:.1f} mV from its rest level")
        lines.append(f"op_error_{return_name}_mv = {difference * 1e3:.3f} ({name})")
    table = read_table(folder / "supply.dat")
    results["supply"] = {"frequency": table["frequency"],
                         "vssa": table["vouta"], "vdda": table["voutb"]}
    for return_name in ("vssa", "vdda"):
        for frequency in PSRR_FREQUENCIES_HZ:
            value = rejection_db(table["frequency"], results["supply"][return_name], frequency)
            label = f"{frequency / 1e6:g}mhz" if frequency >= 1e6 else f"{frequency / 1e3:g}khz"
            lines.append(f"psrr_{return_name}_{label}_db = {value:.1f}")
    return results


# PLOTS

def plot(results, figures_folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(figures_folder)
    folder.mkdir(parents=True, exist_ok=True)
    colours = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
    source = "make curves (benches/curves.py)"

    def finish(figure, name):
        figure.text(0.99, 0.01, f"generated by {source}", ha="right", va="bottom", fontsize=6, color="grey")
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        figure.savefig(folder / name, dpi=100)
        plt.close(figure)

    # OUTPUT PULSE
    figure, axes = plt.subplots(1, 2, figsize=(6, 4))
    for side, charge in zip(axes, (2.0, 15.0)):
        for corner in CORNERS:
            time, height = results["pulse"][corner][charge]
            side.plot(time, height, color=colours[corner], label=corner)
        side.set_title(f"{charge:g} fC, 1 nA")
        side.set_xlabel("time from charge (us)")
        side.grid(alpha=0.3)
    axes[0].set_ylabel("vout less baseline (mV)")
    axes[1].legend()
    finish(figure, "curves_pulse.png")

    # GAIN AGAINST CHARGE
    figure, side = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        gains = results["gain"][corner]
        side.plot(list(gains), list(gains.values()), "o-", color=colours[corner], label=corner)
    side.set_xscale("log")
    side.set_xticks(CHARGES_FC, [f"{charge:g}" for charge in CHARGES_FC])
    side.minorticks_off()
    side.set_xlabel("charge (fC)")
    side.set_ylabel("peak gain (mV/fC)")
    side.set_title("Peak gain, 1 nA leakage")
    side.grid(alpha=0.3)
    side.legend(loc="center right")
    finish(figure, "curves_gain.png")

    # ENC AGAINST DETECTOR CAPACITANCE
    figure, side = plt.subplots(figsize=(6, 4))
    enc = results["enc"]
    side.plot(list(enc), list(enc.values()), "o-", color=colours["tt"])
    side.set_xlabel("detector capacitance (pF)")
    side.set_ylabel("ENC (e- rms)")
    side.set_title("ENC from .noise, tt, 1 nA leakage")
    side.grid(alpha=0.3)
    finish(figure, "curves_enc.png")

    # BASELINE AGAINST LEAKAGE
    figure, side = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        levels = results["baseline"][corner]
        side.plot(list(levels), list(levels.values()), "o-", color=colours[corner], label=corner)
    side.set_xlabel("leakage (nA)")
    side.set_ylabel("vout at rest (mV)")
    side.set_title("Output baseline from transients")
    side.grid(alpha=0.3)
    side.legend()
    finish(figure, "curves_baseline.png")

    # WAKE-UP
    wake = results["wake"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(wake["time_us"], wake["vout1"], label="vout, 1 nA")
    upper.plot(wake["time_us"], wake["vout10"], label="vout, 10 nA")
    upper.set_ylabel("vout (mV)")
    upper.set_title("Wake-up from pd falling, tt")
    upper.grid(alpha=0.3)
    upper.legend()
    lower.plot(wake["time_us"], wake["ready"], color="tab:green")
    lower.set_ylabel("ready (V)")
    lower.set_xlabel("time from pd falling (us)")
    lower.grid(alpha=0.3)
    lower.set_xlim(-2, max(30, wake["ready_us"] + 10))
    finish(figure, "curves_wake.png")

    # SUPPLY REJECTION
    supply = results["supply"]
    figure, side = plt.subplots(figsize=(6, 4))
    for return_name in ("vssa", "vdda"):
        gain_db = 20 * np.log10(np.abs(supply[return_name]))
        side.semilogx(supply["frequency"], gain_db, label=f"detector returned to {return_name.upper()}")
    side.set_xlabel("frequency (Hz)")
    side.set_ylabel("vout / VDDA (dB)")
    side.set_title("Supply to output, tt, 1 nA leakage")
    side.grid(alpha=0.3, which="both")
    side.legend()
    finish(figure, "curves_supply.png")


def main(arguments):
    if len(arguments) != 2:
        raise CurveError("usage: curves.py RUNS FIGURES")
    results = measure(arguments[0])
    plot(results, arguments[1])
    for line in results["lines"]:
        print(line)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        sys.exit(1)
