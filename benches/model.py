import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))  # ahead of this script's folder, whose model.py shares the name

import inl  # noqa: E402
from model import channel, core, noise, shaper  # noqa: E402
from model.parameters import ModelError, load, save  # noqa: E402

FC = 1e-15
NA = 1e-9
PULSE = 20e-9  # detector pulse length, as in the detector model

# Core run. The 15 fC pulse comes first, alone on the settled channel like the transistor run's,
# and the leakage then steps up for the baseline and for two pulses at 10 nA.
CORE_PULSES = [(15.0, 30e-6), (0.5, 40e-6), (1.0, 48e-6), (2.0, 56e-6), (4.0, 64e-6),
               (8.0, 72e-6), (2.0, 94e-6), (15.0, 100.5e-6)]
CORE_STEPS = [(80e-6, 1.0), (83e-6, 2.0), (86e-6, 6.0)]  # leakage added in nA, to 2, 4 and 10 nA
CORE_END = 107e-6
CORE_WINDOW = 6e-6
BASE_LEAKAGE = 1.0

# Shaper run, with the core at rest: charges into x through a 100 ns source, then DC steps for
# the baseline and two pulses on the highest step
SHAPER_PULSES = [(8.0, 30e-6), (16.0, 35e-6), (32.0, 40e-6), (64.0, 45e-6), (128.0, 50e-6),
                 (240.0, 55e-6)]
SHAPER_STEPS = [(60e-6, 16.0), (63e-6, 32.0), (66e-6, 96.0)]  # DC added out of x in nA, 16 to 144 nA
SHAPER_TOP_PULSES = [(32.0, 70e-6), (240.0, 75e-6)]
SHAPER_END = 80e-6
START = (4.3e12, 330e-9, 40e-9, 190e-9, 60e-9)  # K, tau1, tau_a, tau2, tau3 from the shaper's R and C
SHAPER_WINDOW = 4.5e-6
INJECTION_R = 100e3
INJECTION_C = 1e-12

CHANNEL_CHARGE = 15.0
CHANNEL_TIME = 30e-6
CHANNEL_END = 34e-6

# .noise runs: (leakage nA, extra detector capacitance pF)
NOISE_RUNS = [(1.0, 0.0), (1.0, 2.0), (3.0, 0.0), (10.0, 0.0)]
DETECTOR_PF = 2.0
NOISE_SWEEP = "dec 10 1k 100meg 1"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set wr_singlescale
set wr_vecnames
"""


def pwl(pulses, scale=1.0, steps=()):
    """PWL text of 20 ns pulses (charge in fC times scale, start) on DC steps (start, nA)."""
    times = {0.0}
    for _, start in pulses:
        times |= {start, start + 2e-9, start + 20e-9, start + 22e-9}
    for start, _ in steps:
        times |= {start, start + 200e-9}
    times = sorted(times)
    return " ".join(f"{t:.12g} {waveform_at(t, pulses, scale, steps):.6g}" for t in times)


def waveform_at(time, pulses, scale, steps):
    value = 0.0
    for charge, start in pulses:
        height = charge * FC / PULSE * scale
        edge = [(start, 0.0), (start + 2e-9, height), (start + 20e-9, height), (start + 22e-9, 0.0)]
        value += piecewise(time, edge)
    for start, added in steps:
        value += piecewise(time, [(start, 0.0), (start + 200e-9, added * NA)], hold=True)
    return value


def piecewise(time, points, hold=False):
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1] if hold else 0.0


# DECKS
def preamble(title, header, netlist):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    return f"""* {title}
.include {header}
.include {netlist}
.include {ROOT}/spice/norsa.spice
.include {ROOT}/benches/detector.spice
.include {ROOT}/benches/driver.spice
.include {library}

* SUPPLIES AND CONTROLS
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vpd pdin 0 0
vrst rstin 0 0
xpd pdin pd vddd driver
xrst rstin rst vddd driver
"""


def blocks(k, x, level_shift):
    """The channel's blocks as in spice/norsa.spice, with x and the level-shift output apart."""
    return f"""xbias{k} vdda 0 pd rst pd_a{k} pdb_a{k} boost_a{k} boost_b{k} vbn{k} vbp{k} norsa_bias
xcorebias{k} vdda 0 csa{k} rst pd_a{k} pdb_a{k} boost_a{k} boost_b{k} vbn{k} vbp{k} rsw{k} gsink{k} gload{k} vcn{k} vcp{k} norsa_core_bias
xcore{k} vdda 0 vin{k} vin{k} csa{k} {x} vgf{k} rsw{k} gsink{k} gload{k} vcn{k} vcp{k} norsa_core
xreplica{k} vdda 0 vrep{k} vgf{k} {level_shift} rst pd_a{k} pdb_a{k} vbn{k} vbp{k} gsink{k} gload{k} vcn{k} vcp{k} vrep{k} vgf{k} vt{k} vt{k} norsa_replica
xshaper{k} vdda 0 {level_shift} {level_shift} vrep{k} o{k} sh{k} pd_a{k} pdb_a{k} vbn{k} vbp{k} norsa_shaper
xbuffer{k} vdda 0 sh{k} vout{k} pd_a{k} pdb_a{k} vbn{k} vbp{k} norsa_buffer
cload{k} vout{k} 0 2p
"""


def held_core(k, leakage, charges, steps=(), extra_pf=0.0, ac=False):
    """Core whose x is held at vrep, and the shaper on its own x with 4 pF in place of the Cc."""
    text = f"""
* CORE {k}, X HELD AT VREP
xdet{k} vin{k} detector il={leakage}n q1=0 q2=0
"""
    if charges or steps:
        text += f"iq{k} 0 vin{k} pwl({pwl(charges, steps=steps)})\n"
    if extra_pf:
        text += f"cextra{k} vin{k} 0 {extra_pf}p\n"
    if ac:
        text += f"iac{k} 0 vin{k} dc 0 ac 1\n"
    text += blocks(k, f"x{k}", f"xs{k}")
    text += f"""cxs{k} xs{k} 0 4p
* The source holds x at vrep and its current is the charge that the core delivers
vsense{k} x{k} xh{k} 0
ehold{k} xh{k} 0 vrep{k} 0 1
"""
    if ac:
        text += f"hout{k} nout{k} 0 vsense{k} 1\n"
    return text


def core_deck(header, netlist):
    text = preamble("NORSA model, core block run with x held at vrep", header, netlist)
    text += held_core(1, BASE_LEAKAGE, CORE_PULSES, CORE_STEPS)
    text += f"""
.control
save i(vsense1)
tran 2n {CORE_END:.6g} 0 5n
wrdata core.txt i(vsense1)
.endc
.end
"""
    return text


def shaper_deck(header, netlist):
    text = preamble("NORSA model, shaper and buffer block run with charge into x", header, netlist)
    text += f"""
* CHANNEL WITH X REACHABLE
xdet vin1 detector il={BASE_LEAKAGE}n q1=0 q2=0
{blocks(1, "x1", "x1")}
* INJECTION INTO X
* The charge leaves x through a 100 ns source, near the core's own rise, because a sharper edge
* makes the op amp's own slewing a large part of the large-swing error.
iinj nj 0 pwl({pwl(SHAPER_PULSES + SHAPER_TOP_PULSES, steps=SHAPER_STEPS)})
cinj nj 0 {INJECTION_C:.6g}
rinj nj nk {INJECTION_R:.6g}
vsense1 x1 nk 0

.control
save i(vsense1) v(vout1)
tran 2n {SHAPER_END:.6g} 0 5n
wrdata shaper.txt i(vsense1) v(vout1)
.endc
.end
"""
    return text


def channel_deck(header, netlist):
    text = preamble("NORSA model, the channel on transistors at 15 fC and 1 nA, and its .noise",
                    header, netlist)
    text += f"""
* CHANNEL
xdet vin detector il={BASE_LEAKAGE}n q1={CHANNEL_CHARGE}f t1={CHANNEL_TIME:.6g} q2=0
xdut vdda 0 vin vout pd rst norsa
cload vout 0 2p

* NOISE REFERENCE
* The channel's input noise, less the core's, gives the noise of the shaper and buffer
iac 0 vin dc 0 ac 1

.control
noise v(vout) iac {NOISE_SWEEP}
setplot noise1
wrdata noise{len(NOISE_RUNS) + 1}.txt inoise_spectrum
save v(vout)
tran 2n {CHANNEL_END:.6g} 0 2n
meas tran base avg v(vout) from={CHANNEL_TIME - 2e-6:.6g} to={CHANNEL_TIME:.6g}
meas tran peak max v(vout) from={CHANNEL_TIME:.6g} to={CHANNEL_END:.6g}
let height_mv = (peak - base) * 1e3
echo "channel_height_mv = $&height_mv"
.endc
.end
"""
    return text


def noise_deck(header, netlist):
    text = preamble("NORSA model, .noise of the core with x held at vrep", header, netlist)
    for k, (leakage, extra) in enumerate(NOISE_RUNS, 1):
        text += held_core(k, leakage, (), extra_pf=extra, ac=True)
    text += "\n.control\n"
    for k in range(1, len(NOISE_RUNS) + 1):
        text += f"""noise v(nout{k}) iac{k} {NOISE_SWEEP}
setplot noise{2 * k - 1}
wrdata noise{k}.txt inoise_spectrum
"""
    text += ".endc\n.end\n"
    return text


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
        return float(match[0])
    except ValueError:
        raise ModelError(f"{name} reads {match[0]!r}") from None


# MAIN
def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not value or not Path(value).is_file():
            raise ModelError(f"{name} names no file")
    if not folder.is_dir():
        raise ModelError("SIGNOFF_DIR names no folder")
    if not os.environ.get("PDK_ROOT"):
        raise ModelError("PDK_ROOT is not set")
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder, Path(header).resolve(), Path(netlist).resolve()


def shaper_parameters(data):
    """Linear H fitted at 32 fC into x, the large-signal ratios and the output against DC."""
    time, drawn, vout = data["time"], data["drawn"], data["vout"]
    records = []
    for charge, start in SHAPER_PULSES + SHAPER_TOP_PULSES:
        current, rest = core.pulse(time, drawn, start, SHAPER_WINDOW)
        output, _ = core.pulse(time, vout, start, SHAPER_WINDOW)
        delivered = numpy.sum(current) * core.STEP / FC
        if abs(delivered / charge - 1) > 0.02:
            raise ModelError(f"the shaper run drew {delivered:.3f} fC out of x for {charge} fC")
        records.append((charge, start, current, output, rest))
    fitted = [record for record in records if record[0] == 32.0][0]
    linear = shaper.fit(fitted[2], fitted[3], core.STEP, START)
    if linear["fit_rms_pct"] > 2:
        raise ModelError(f"the shaper fit leaves {linear['fit_rms_pct']:.2f}% rms")
    ratios = []
    for charge, start, current, output, rest in records:
        measured, _ = shaper.peak(output, core.STEP)
        predicted, _ = shaper.peak(shaper.respond(current, core.STEP, linear), core.STEP)
        ratios.append((charge, start, measured / predicted))
    base = [(charge, ratio) for charge, start, ratio in ratios if start < SHAPER_STEPS[0][0]]
    top = [(charge, ratio) for charge, start, ratio in ratios if start > SHAPER_STEPS[-1][0]]
    large = {"charge_fc": [c for c, _ in base], "ratio": [r for _, r in base],
             "top_charge_fc": [c for c, _ in top], "top_ratio": [r for _, r in top],
             "top_added_na": sum(added for _, added in SHAPER_STEPS)}

    added, levels = [0.0], [core.level(time, vout, SHAPER_STEPS[0][0] - 1e-6, SHAPER_STEPS[0][0] - 0.05e-6)]
    edges = [start for start, _ in SHAPER_STEPS[1:]] + [SHAPER_TOP_PULSES[0][1]]
    for (start, step), end in zip(SHAPER_STEPS, edges):
        added.append(added[-1] + step)
        levels.append(core.level(time, vout, end - 1e-6, end - 0.05e-6))
    rest = core.level(time, drawn, SHAPER_STEPS[0][0] - 1e-6, SHAPER_STEPS[0][0] - 0.05e-6)
    return linear, large, {"added_na": added, "vout_v": levels, "injection_rest_na": rest / NA}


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
        figures = core.figures(current, charge * FC)
        pulses.append({"charge_fc": charge, "leakage_na": at, "transfer": figures["transfer"],
                       "rise_s": figures["rise"], "tail": figures["tail"],
                       "shape": [float(value) for value in current / (charge * FC)]})
    ends = [CORE_STEPS[0][0]] + [start for start, _ in CORE_STEPS[1:]] + [CORE_PULSES[-2][1]]
    drawn_na = [core.level(time, drawn, end - 1e-6, end - 0.05e-6) / NA for end in ends]
    return pulses, {"leakage_na": levels, "drawn_na": drawn_na, "reference_na": BASE_LEAKAGE}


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


def main():
    folder, header, netlist = run_folder()
    os.environ["PDK"] = "sky130A"

    # TRANSISTORS
    log = simulate(folder, "channel", channel_deck(header, netlist))
    transistor = figure(log, "channel_height_mv") / CHANNEL_CHARGE

    # BLOCK RUNS
    simulate(folder, "shaper", shaper_deck(header, netlist))
    linear, large, rest = shaper_parameters(read_columns(folder / "shaper.txt", ["drawn", "vout"]))
    simulate(folder, "core", core_deck(header, netlist))
    data = read_columns(folder / "core.txt", ["drawn"])
    data["drawn"] = -data["drawn"]  # the source pushes into x what the core draws out of it
    pulses, drawn = core_parameters(data)
    simulate(folder, "noise", noise_deck(header, netlist))
    reference = [pulse for pulse in pulses if pulse["charge_fc"] == 2.0][0]
    noises = noise_parameters(folder, linear, reference["rise_s"])

    parameters = {
        "corner": {name: os.environ.get(f"SIGNOFF_{name.upper()}", "") for name in
                   ("corner", "process", "vdd", "temp")},
        "core": {"step": core.STEP, "before": core.BEFORE, "copies": core.COPIES, "pulses": pulses},
        "shaper": {"linear": linear, "large_signal": large},
        "baseline": {**drawn, **rest},
        "noise": noises,
        "transistor_gain_mv_fc": transistor,
    }
    save(folder / "model_parameters.json", parameters)

    # MODEL AGAINST TRANSISTORS
    model = channel.Channel(load(folder / "model_parameters.json"))
    heights = {charge: model.height(charge, BASE_LEAKAGE) for charge in inl.CHARGES_FC.values()}
    _, worst, nonlinearity, _ = inl.nonlinearity(heights)
    gain = heights[CHANNEL_CHARGE] / CHANNEL_CHARGE
    figures = {
        "model_gain_mv_fc": gain,
        "transistor_gain_mv_fc": transistor,
        "gain_error_pct": 100 * abs(gain / transistor - 1),
        "inl_pct": nonlinearity,
        "inl_worst_fc": worst,
        "model_gain_2fc_mv_fc": model.gain(2.0, BASE_LEAKAGE),
        "model_gain_15fc_10na_mv_fc": model.gain(15.0, 10.0),
        "rise_ns": 1e9 * model.rise(BASE_LEAKAGE),
        "input_pf": 1e12 * noises["input_capacitance"],
        "series_white_nv": 1e9 * noises["white"] ** 0.5,
        "parallel_1na_fa": 1e15 * noises["parallel"][0] ** 0.5,
        "shaper_parallel_fa": 1e15 * noises["shaper_parallel"] ** 0.5,
        "tail_1na_pct": 100 * pulses[0]["tail"],
        "tail_10na_pct": 100 * pulses[-1]["tail"],
        "baseline_1na_v": model.baseline(1.0),
        "baseline_10na_v": model.baseline(10.0),
        "enc_e": model.enc(DETECTOR_PF, BASE_LEAKAGE),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
