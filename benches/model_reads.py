import re
import subprocess
from pathlib import Path

import numpy

from model import core, holder, noise, shaper
from model.parameters import ModelError
from model_decks import (BASE_LEAKAGE, CORE_PULSES, CORE_STEPS, CORE_WINDOW, DETECTOR_PF, FC,
                         HOLDER_END, HOLDER_STEPS, NA, NOISE_RUNS, SHAPER_PULSES, SHAPER_STEPS)

START = (4.3e12, 330e-9, 40e-9, 190e-9, 60e-9)  # K, tau1, tau_a, tau2, tau3 from the shaper's R and C
SHAPER_WINDOW = 4.5e-6
HOLDER_GRID = 0.1e-6
RAMP = (0.5e-6, 45e-6)  # limiter fit after the large step up, from its edge


# SIMULATION
def simulate(folder, name, text):
    """Run one deck in batch in the run folder and return its log; any failure raises."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode}")
    failed = re.search(r"^(.*(?:error|aborted|too small|singular).*)$", output, re.M | re.I)
    if failed:
        raise ModelError(f"{name}: {failed.group(1).strip()}")
    return output


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with one scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name}: no data")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 10:
        raise ModelError(f"{path.name}: fewer than ten rows")
    header = [token.lower() for token in lines[0]]
    if len(header) != len(names) + 1:
        raise ModelError(f"{path.name}: columns {header}, expected {len(names) + 1}")
    try:
        data = numpy.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise ModelError(f"{path.name}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or not numpy.all(numpy.isfinite(data)):
        raise ModelError(f"{path.name}: garbled rows")
    return {"time": data[:, 0], **{name: data[:, i + 1] for i, name in enumerate(names)}}


def figure(log, name):
    match = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if len(match) != 1:
        raise ModelError(f"no single figure {name} in the log")
    try:
        value = float(match[0])
    except ValueError:
        raise ModelError(f"{name} reads {match[0]!r}") from None
    if not numpy.isfinite(value):
        raise ModelError(f"{name} reads {match[0]!r}")
    return value


def figures(log, names):
    return {name: figure(log, name) for name in names}


# REST
REST = ("rest_holder_na", "rest_x_v", "rest_vout_v", "rest_vbl_v")


def rest_figures(log):
    """The channel's rest: holder current into x, x, vout and vbl."""
    rest = figures(log, REST)
    if not rest["rest_holder_na"] > 0:
        raise ModelError(f"the holder draws {rest['rest_holder_na']:.4g} nA out of x at rest")
    return rest


# HOLDER RUN
def holder_sweep(data, operating_na):
    """The held offset at the channel's holder current, and the integrator's DC gain (A/V)."""
    return holder.sweep(data["time"], data["current"], operating_na * NA)


def holder_parameters(data, offset, operating_na, gain):
    """Limiter and transconductor figures from the steps of the holder run."""
    time = data["time"]
    if time[0] > 0 or time[-1] < HOLDER_END * (1 - 1e-6):
        raise ModelError(f"the holder run covers {time[0]:.3g} to {time[-1]:.3g} s")
    first = HOLDER_STEPS[0][0]
    vbl = core.level(time, data["vbl"], 0.0, first)
    rise_edge = next(start for start, level in HOLDER_STEPS if level > 0.05)
    limiter = holder.fit_limiter(time, data["g"], data["vbl"], rise_edge + RAMP[0],
                                 rise_edge + RAMP[1])

    grid = numpy.arange(first, HOLDER_END, HOLDER_GRID)
    current = numpy.interp(grid, time, data["current"])
    above = numpy.interp(grid, time, data["g"] - data["vbl"])
    drive_input = above - offset - (current - operating_na * NA) / gain
    small = grid < rise_edge
    linear = holder.fit_rate(HOLDER_GRID, drive_input[small], current[small])
    if linear["fit_rms_pct"] > 2:
        raise ModelError(f"the holder's rate fit leaves {linear['fit_rms_pct']:.2f}% rms")
    lags = (linear["slow_lag"], linear["fast_lag"])
    positive, negative = holder.fit_limits(HOLDER_GRID, drive_input, current, linear["rate"], lags)

    # settled rates at the end of each step, for the record
    rates = []
    for (start, level), end in zip(HOLDER_STEPS, [s for s, _ in HOLDER_STEPS[1:]] + [HOLDER_END]):
        window = (grid >= end - 5e-6) & (grid < end - HOLDER_GRID)
        slope = numpy.polyfit(grid[window], current[window], 1)[0]
        rates.append({"step_v": level, "rate_a_s": float(slope),
                      "input_v": float(numpy.mean(drive_input[window]))})
    return {"vbl": vbl, **limiter, **linear, "positive": positive, "negative": negative, "steps": rates}


# SHAPER RUN
def shaper_parameters(data):
    """Linear H fitted at 32 fC into x, the large-signal ratios and the output against DC."""
    time, drawn, vout = data["time"], data["drawn"], data["vout"]
    records = []
    for charge, start in SHAPER_PULSES:
        current, rest = core.pulse(time, drawn, start, SHAPER_WINDOW)
        output, _ = core.pulse(time, vout, start, SHAPER_WINDOW)
        delivered = numpy.sum(current) * core.STEP / FC
        if abs(delivered / charge - 1) > 0.02:
            raise ModelError(f"the shaper run drew {delivered:.3f} fC out of x for {charge} fC")
        records.append((charge, current, output))
    fitted = [record for record in records if record[0] == 32.0][0]
    linear = shaper.fit(fitted[1], fitted[2], core.STEP, START)
    if linear["fit_rms_pct"] > 2:
        raise ModelError(f"the shaper fit leaves {linear['fit_rms_pct']:.2f}% rms")
    ratios = []
    for charge, current, output in records:
        measured, _ = shaper.peak(output, core.STEP)
        predicted, _ = shaper.peak(shaper.respond(current, core.STEP, linear), core.STEP)
        ratios.append(measured / predicted)
    large = {"charge_fc": [charge for charge, _, _ in records], "ratio": ratios}

    first = SHAPER_STEPS[0][0]
    added, levels = [0.0], [core.level(time, vout, first - 1e-6, first - 0.05e-6)]
    edges = [start for start, _ in SHAPER_STEPS[1:]] + [time[-1]]
    for (start, step), end in zip(SHAPER_STEPS, edges):
        added.append(added[-1] + step)
        levels.append(core.level(time, vout, end - 1e-6, end - 0.05e-6))
    if not numpy.all(numpy.diff(levels) > 0):
        raise ModelError(f"the output does not rise with the DC current out of x: {levels}")
    rest = core.level(time, drawn, first - 1e-6, first - 0.05e-6)
    return linear, large, {"added_na": added, "vout_v": levels, "injection_rest_na": rest / NA}


# CORE RUN
def core_parameters(data):
    """Pulses per unit charge, their transfer, rise and tail, and the DC current out of x."""
    time, drawn = data["time"], data["drawn"]
    leakage = BASE_LEAKAGE
    levels = [BASE_LEAKAGE]
    for _, step in CORE_STEPS:
        levels.append(levels[-1] + step)
    pulses = []
    for charge, start in CORE_PULSES:
        at = levels[-1] if start > CORE_STEPS[-1][0] else leakage
        current, _ = core.pulse(time, drawn, start, CORE_WINDOW)
        result = core.figures(current, charge * FC)
        pulses.append({"charge_fc": charge, "leakage_na": at, "transfer": result["transfer"],
                       "rise_s": result["rise"], "tail": result["tail"],
                       "shape": [float(value) for value in current / (charge * FC)]})
    ends = [CORE_STEPS[0][0]] + [start for start, _ in CORE_STEPS[1:]] + [CORE_PULSES[-2][1]]
    drawn_na = [core.level(time, drawn, end - 1e-6, end - 0.05e-6) / NA for end in ends]
    return pulses, {"leakage_na": levels, "drawn_na": drawn_na, "reference_na": BASE_LEAKAGE}


# NOISE RUNS
def noise_parameters(folder, shaping, rise):
    """C_in, the series densities and the parallel density at each leakage, from the .noise runs."""
    spectra = {}
    frequency = None
    for k, (leakage, extra) in enumerate(NOISE_RUNS, 1):
        data = read_columns(folder / f"noise{k}.txt", ["density"])
        if frequency is not None and not numpy.array_equal(frequency, data["time"]):
            raise ModelError(f"noise{k}.txt has its own frequencies")
        frequency = data["time"]
        spectra[(leakage, (DETECTOR_PF + extra) * 1e-12)] = data["density"] ** 2
    detector = DETECTOR_PF * 1e-12
    first = (detector, spectra[(BASE_LEAKAGE, detector)])
    second = [(capacitance, spectrum) for (leakage, capacitance), spectrum in spectra.items()
              if leakage == BASE_LEAKAGE and capacitance != detector][0]
    capacitance = noise.input_capacitance(frequency, first, second)
    series = noise.series_density(frequency, first, second, capacitance)
    white, flicker = noise.fit_series(frequency, series)
    weight = noise.shaping_weight(frequency, shaping, rise)
    parallel = sorted((leakage * NA, noise.parallel_density(frequency, spectrum, series,
                                                            detector + capacitance, weight))
                      for (leakage, at), spectrum in spectra.items() if at == detector)
    whole = read_columns(folder / f"noise{len(NOISE_RUNS) + 1}.txt", ["density"])
    if not numpy.array_equal(frequency, whole["time"]):
        raise ModelError(f"noise{len(NOISE_RUNS) + 1}.txt has its own frequencies")
    shaper_parallel, shaper_series = noise.fit_shaper(frequency, whole["density"] ** 2 - first[1])
    return {"detector": detector, "input_capacitance": capacitance, "white": white, "flicker": flicker,
            "shaper_parallel": shaper_parallel, "shaper_series": shaper_series,
            "leakage": [leakage for leakage, _ in parallel],
            "parallel": [value for _, value in parallel]}


# TRANSISTOR RUN
TRAIN = ("channel_height_mv", "train_last_height_mv", "train_rest_v", "train_last_base_v")


def train_figures(log):
    """The first and last heights above the rest, the rest, and the baseline before the last pulse."""
    train = figures(log, TRAIN)
    if not train["channel_height_mv"] > 0:
        raise ModelError(f"the transistor run's first pulse is {train['channel_height_mv']:.4g} mV")
    return train
