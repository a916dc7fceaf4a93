import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import model_decks as decks  # noqa: E402
import model_reads as reads  # noqa: E402
from model import channel, core, holder, shaper  # noqa: E402
from model.parameters import ModelError  # noqa: E402
from test_model import holder_parameters, synthetic_parameters  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_fit.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

LINEAR = {"gain": 4.5e12, "tau1": 320e-9, "tau_a": 35e-9, "tau2": 180e-9, "tau3": 60e-9}


def sampled(pulses, steps, end, step=5e-9, scale=1.0):
    time = numpy.arange(0, end, step)
    text = decks.pwl(pulses, scale, steps).split()
    points = numpy.array(text, dtype=float).reshape(-1, 2)
    return time, numpy.interp(time, points[:, 0], points[:, 1])


# PULSE SOURCES
def test_pwl_pulses_carry_their_charge_and_steps_add_up():
    time, current = sampled([(15.0, 30e-6), (0.5, 40e-6)], [(50e-6, 1.0), (53e-6, 2.0)], 60e-6,
                            step=0.5e-9)
    first = (time > 29e-6) & (time < 31e-6)
    second = (time > 39e-6) & (time < 41e-6)
    assert numpy.trapezoid(current[first], time[first]) == pytest.approx(15e-15, rel=1e-3)
    assert numpy.trapezoid(current[second], time[second]) == pytest.approx(0.5e-15, rel=1e-3)
    assert current[time > 55e-6][0] == pytest.approx(3e-9)
    assert current[(time > 51e-6) & (time < 52e-6)][0] == pytest.approx(1e-9)


# SIMULATOR OUTPUT
def test_wrdata_columns_are_read_by_name_order():
    data = reads.read_columns(CASES / "model_wrdata.txt", ["drawn", "vout"])
    assert data["time"][1] == pytest.approx(1e-9)
    assert data["vout"][2] == pytest.approx(0.577)
    assert data["drawn"][3] == pytest.approx(-2e-8)


def test_wrdata_with_a_garbled_row_fails():
    with pytest.raises(ModelError):
        reads.read_columns(CASES / "model_wrdata_garbled.txt", ["drawn", "vout"])


def test_wrdata_with_missing_columns_or_file_fails(tmp_path):
    with pytest.raises(ModelError):
        reads.read_columns(CASES / "model_wrdata.txt", ["drawn", "vout", "extra"])
    with pytest.raises(ModelError):
        reads.read_columns(tmp_path / "core.txt", ["drawn"])


def test_figure_must_be_printed_once_as_a_number():
    assert reads.figure("channel_height_mv = 440.68\n", "channel_height_mv") == pytest.approx(440.68)
    for log in ("", "channel_height_mv = nan(x)\n",
                "channel_height_mv = 1\nchannel_height_mv = 2\n"):
        with pytest.raises(ModelError):
            reads.figure(log, "channel_height_mv")


def test_simulate_passes_a_good_deck_and_fails_a_broken_one(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    (tmp_path / ".spiceinit").write_text(decks.SPICEINIT)
    good = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert "v(b) = 5.0" in reads.simulate(tmp_path, "good", good)
    broken = "* divider\nv1 a 0 1\nr1 a b 1k\nxmissing b 0 nothing\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ModelError):
        reads.simulate(tmp_path, "broken", broken)


def test_bench_without_its_run_folder_exits_non_zero():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_fit.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "model:" in result.stderr


# SHAPER RUN
def shaper_record(sign=1.0):
    pulses = decks.SHAPER_PULSES
    time, current = sampled(pulses, decks.SHAPER_STEPS, decks.SHAPER_END + 1e-6)
    step = time[1] - time[0]
    vout = 0.5 + shaper.respond(current, step, LINEAR, settle=0)
    return {"time": time, "drawn": sign * current, "vout": vout}


def test_shaper_run_of_a_linear_shaper_gives_unit_ratios_and_its_dc_gain():
    linear, large, rest = reads.shaper_parameters(shaper_record())
    assert linear["gain"] * linear["tau1"] == pytest.approx(LINEAR["gain"] * LINEAR["tau1"], rel=0.01)
    assert large["ratio"] == pytest.approx([1.0] * len(large["ratio"]), abs=3e-3)
    assert large["charge_fc"] == [charge for charge, _ in decks.SHAPER_PULSES]
    assert rest["added_na"] == [0.0, 16.0, 48.0, 144.0]
    expected = [0.5 + LINEAR["gain"] * LINEAR["tau1"] * added * 1e-9 for added in rest["added_na"]]
    assert rest["vout_v"] == pytest.approx(expected, rel=1e-3)


def test_shaper_run_with_the_current_reversed_fails():
    with pytest.raises(ModelError):
        reads.shaper_parameters(shaper_record(sign=-1.0))


# CORE RUN
def core_record(transfer=0.97, rise=110e-9):
    step = 2e-9
    time = numpy.arange(0, decks.CORE_END + step / 2, step)
    leakage = numpy.full(time.size, decks.BASE_LEAKAGE)
    for start, added in decks.CORE_STEPS:
        leakage += numpy.where(time >= start, added, 0.0)
    drawn = core.COPIES * leakage * 1e-9
    for charge, start in decks.CORE_PULSES:
        delayed = time - start
        shape = numpy.where(delayed >= 0, numpy.exp(-numpy.clip(delayed, 0, None) / rise), 0.0)
        drawn += core.COPIES * transfer * charge * 1e-15 * shape * -numpy.expm1(-step / rise) / step
    return {"time": time, "drawn": drawn}


def test_core_run_gives_transfer_leakage_and_dc_current():
    pulses, drawn = reads.core_parameters(core_record())
    assert [pulse["charge_fc"] for pulse in pulses] == [q for q, _ in decks.CORE_PULSES]
    assert [pulse["leakage_na"] for pulse in pulses] == [1.0] * 6 + [10.0] * 2
    for pulse in pulses:
        assert pulse["transfer"] == pytest.approx(0.97, rel=5e-3)
    assert drawn["leakage_na"] == [1.0, 2.0, 4.0, 10.0]
    assert drawn["drawn_na"] == pytest.approx([16.0, 32.0, 64.0, 160.0], rel=1e-3)


def test_core_run_with_the_current_reversed_fails():
    record = core_record()
    record["drawn"] = -record["drawn"]
    with pytest.raises(ModelError):
        reads.core_parameters(record)


# NOISE RUNS
def write_noise(folder, parallel=(1e-27, 3e-27, 1e-26)):
    frequency = numpy.logspace(3, 8, 101)
    omega2 = (2 * numpy.pi * frequency) ** 2
    by_leakage = dict(zip((1.0, 3.0, 10.0), parallel))
    for k, (leakage, extra) in enumerate(decks.NOISE_RUNS, 1):
        detector = (decks.DETECTOR_PF + extra) * 1e-12
        power = by_leakage[leakage] + omega2 * (detector + 1.4e-12) ** 2 * 3e-17
        rows = "".join(f" {f:.10e} {p ** 0.5:.10e}\n" for f, p in zip(frequency, power))
        (folder / f"noise{k}.txt").write_text(" frequency inoise_spectrum\n" + rows)
    channel = by_leakage[1.0] + 5e-28 + omega2 * ((2e-12 + 1.4e-12) ** 2 * 3e-17 + 8e-41)
    rows = "".join(f" {f:.10e} {p ** 0.5:.10e}\n" for f, p in zip(frequency, channel))
    (folder / f"noise{len(decks.NOISE_RUNS) + 1}.txt").write_text(" frequency inoise_spectrum\n" + rows)


def test_noise_runs_give_input_capacitance_and_parallel_density_by_leakage(tmp_path):
    write_noise(tmp_path)
    result = reads.noise_parameters(tmp_path, LINEAR, 1e-7)
    assert result["input_capacitance"] == pytest.approx(1.4e-12, rel=0.01)
    assert result["white"] == pytest.approx(3e-17, rel=0.02)
    assert result["leakage"] == pytest.approx([1e-9, 3e-9, 1e-8])
    assert result["parallel"] == pytest.approx([1e-27, 3e-27, 1e-26], rel=0.02)
    assert result["shaper_parallel"] == pytest.approx(5e-28, rel=0.02)
    assert result["shaper_series"] == pytest.approx(8e-41, rel=0.02)


def test_missing_noise_run_fails(tmp_path):
    write_noise(tmp_path)
    for name in ("noise3.txt", "noise5.txt"):
        write_noise(tmp_path)
        (tmp_path / name).unlink()
        with pytest.raises(ModelError):
            reads.noise_parameters(tmp_path, LINEAR, 1e-7)


# REST AND TRANSISTOR RUNS
def test_rest_and_train_figures_are_read_from_their_logs():
    rest = reads.rest_figures((CASES / "model_rest.log").read_text())
    assert rest == {"rest_holder_na": 335.561, "rest_x_v": 0.875256, "rest_vout_v": 0.735101,
                    "rest_vbl_v": 0.733423}
    train = reads.train_figures((CASES / "model_channel.log").read_text())
    assert train["channel_height_mv"] == pytest.approx(443.38)
    assert train["train_last_base_v"] == pytest.approx(0.732403)


@pytest.mark.parametrize("case, reader", [("model_rest.log", reads.rest_figures),
                                          ("model_channel.log", reads.train_figures)])
def test_log_with_a_figure_missing_garbled_or_of_the_wrong_sign_fails(case, reader):
    text = (CASES / case).read_text()
    first = text.splitlines()[0]
    name = first.split(" = ")[0]
    for log in (text.replace(first + "\n", ""), text.replace(first, f"{name} = nan"),
                text.replace(first, f"{name} = -{first.split(' = ')[1]}")):
        with pytest.raises(ModelError):
            reader(log)


# HOLDER RUN
def test_holder_sweep_case_gives_the_offset_and_gain_of_its_own_points():
    data = reads.read_columns(CASES / "model_holder_sweep.txt", ["current"])
    offset, gain = reads.holder_sweep(data, 335.561)
    index = numpy.searchsorted(data["current"], 335.561e-9)
    assert data["time"][index - 1] < offset < data["time"][index]
    slope = (data["current"][index] - data["current"][index - 1]) / (data["time"][index] - data["time"][index - 1])
    assert gain == pytest.approx(slope)
    assert 1e-4 < gain < 2e-4


def test_holder_sweep_that_misses_the_operating_current_fails():
    data = reads.read_columns(CASES / "model_holder_sweep.txt", ["current"])
    with pytest.raises(ModelError):
        reads.holder_sweep(data, 100.0)


def holder_record(**changes):
    """The holder run of a known holder: vout driven in steps, x held, so the loop is open."""
    known = holder_parameters(output=1e-12, **changes)
    model = holder.Holder(known)
    time = numpy.arange(int(round(decks.HOLDER_END / holder.STEP)) + 1) * holder.STEP
    steps = numpy.zeros(time.size)
    for start, level in decks.HOLDER_STEPS:
        steps[time >= start] = level
    vout, current, limited = model.respond(steps)
    vbl = numpy.full(time.size, known["vbl"])
    return known, {"time": time, "current": current, "g": limited, "vbl": vbl, "vout": vout}


@pytest.mark.parametrize("positive, negative", [(6e-4, 4e-4), (4e-4, 6e-4)])
def test_holder_run_of_a_known_holder_gives_back_its_figures(positive, negative):
    known, data = holder_record(positive=positive, negative=negative)
    fitted = reads.holder_parameters(data, known["offset"], known["current"] / decks.NA, known["gain"])
    assert fitted["vbl"] == pytest.approx(known["vbl"])
    for name in ("slope", "rate"):
        assert fitted[name] == pytest.approx(known[name], rel=0.03)
    assert fitted["slow_lag"] == pytest.approx(known["slow_lag"], rel=0.1)
    assert fitted["positive"] == pytest.approx(positive, rel=0.1)
    assert fitted["negative"] == pytest.approx(negative, rel=0.1)
    # the rise is read where the ramp starts, so compare the limiter's law there
    fitted.update({name: known[name] for name in ("vbl", "offset", "current", "gain", "output")})
    start = known["vbl"] + fitted["reference"]
    assert holder.limiter(start, start + 0.2, fitted) == pytest.approx(
        holder.limiter(start, start + 0.2, known), rel=0.03)
    small = [step for step in fitted["steps"] if abs(step["step_v"]) < 0.01]
    assert small[0]["rate_a_s"] > 0 > small[1]["rate_a_s"]


def test_holder_run_that_ends_early_or_moves_against_its_input_fails():
    known, data = holder_record()
    short = {name: values[:values.size // 2] for name, values in data.items()}
    with pytest.raises(ModelError):
        reads.holder_parameters(short, known["offset"], known["current"] / decks.NA, known["gain"])
    data["current"] = 2 * data["current"][0] - data["current"]
    with pytest.raises(ModelError):
        reads.holder_parameters(data, known["offset"], known["current"] / decks.NA, known["gain"])


# RATE FIGURES
def test_rate_figures_take_the_model_less_the_transistors_and_the_tenth_over_the_first():
    model = channel.Channel(synthetic_parameters())
    tenth = model.baselines(decks.CHANNEL_CHARGE, decks.BASE_LEAKAGE, decks.train_starts())[-1]
    train = {"channel_height_mv": 440.0, "train_last_height_mv": 437.8, "train_rest_v": 0.735,
             "train_last_base_v": tenth - 0.4e-3}
    result = bench.rate_figures(model, train)
    assert result["rate_model_mv"] == pytest.approx(0.4, abs=1e-6)
    assert result["rate_gain_pct"] == pytest.approx(-0.5)
    assert result["rate_baseline_mv"] < 0
    train.update({"channel_height_mv": 437.8, "train_last_height_mv": 440.0,
                  "train_last_base_v": tenth + 0.4e-3})
    result = bench.rate_figures(model, train)
    assert result["rate_model_mv"] == pytest.approx(-0.4, abs=1e-6)
    assert result["rate_gain_pct"] == pytest.approx(100 * (440.0 / 437.8 - 1))


def test_rate_figures_of_a_train_still_moving_fail(monkeypatch):
    model = channel.Channel(synthetic_parameters())
    monkeypatch.setattr(bench, "LONG_TRAIN", 0.6e-3)
    with pytest.raises(ModelError):
        bench.rate_figures(model, {"channel_height_mv": 440.0, "train_last_height_mv": 438.0,
                                   "train_rest_v": 0.735, "train_last_base_v": 0.733})


# DECKS
DECKS = [("channel_deck", ()), ("rest_deck", ()), ("shaper_deck", (335.5,)), ("core_deck", ()),
         ("noise_deck", ()), ("holder_sweep_deck", (0.875, 1.7e-3)), ("holder_deck", (0.875, 1.7e-3))]


@pytest.mark.parametrize("deck, extra", DECKS)
def test_every_deck_includes_the_corner_and_the_extracted_cells(deck, extra, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = getattr(decks, deck)("/run/header.spice", "/run/cells.spice", *extra)
    assert text.startswith("* NORSA model")
    assert ".include /run/header.spice\n.include /run/cells.spice\n" in text
    assert "/kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in text
    assert "vdda vdda 0 {vdd}" in text and text.rstrip().endswith(".end")
    assert "vblf blfin 0 0\nxpd pdin pd vddd driver\nxrst rstin rst vddd driver\nxblf blfin blf vddd driver" in text
    for line in text.splitlines():
        if line.startswith("xholder"):
            assert len(line.split()) == 14 and line.split()[-1] == "norsa_blh"


def test_core_deck_holds_x_at_vrep_and_the_shaper_and_holder_apart(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = decks.core_deck("h", "n")
    assert "ehold1 xh1 0 vrep1 0 1" in text
    assert "xcore1 vdda 0 vin1 vin1 csa1 x1 " in text
    assert "xshaper1 vdda 0 xs1 xs1 vrep1 " in text
    assert "xholder1 vdda 0 vout1 vbl1 xs1 blf rst " in text


def test_shaper_deck_holds_the_holder_at_its_preset_and_feeds_its_current(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = decks.shaper_deck("h", "n", 335.5)
    assert "xholder1 vdda 0 vout1 vbl1 hx1 blf hrst " in text
    assert "ehcopy hx1 0 x1 0 1" in text
    assert "iholder 0 x1 dc 335.5n" in text
    assert "vhrst hrstin 0 {vddd}" in text


def test_channel_deck_runs_the_top_level_with_blf_and_ten_pulses(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = decks.channel_deck("h", "n")
    assert "xdut vdda 0 vin vout pd rst rst blf norsa" in text
    starts = decks.train_starts()
    assert len(starts) == 10 and starts[1] - starts[0] == pytest.approx(10e-6)
    source = [line for line in text.splitlines() if line.startswith("iq 0 vin pwl(")][0]
    points = numpy.array(source[len("iq 0 vin pwl("):-1].split(), dtype=float).reshape(-1, 2)
    assert numpy.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(10 * 15e-15, rel=1e-6)
    assert f"tran 2n {decks.train_end():.6g} " in text


def test_holder_deck_steps_vout_from_its_rest_through_the_source(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = decks.holder_deck("h", "n", 0.875, 1.7e-3)
    assert "vx x1 0 0.875" in text and "voffset noffset nref 0.0017" in text
    assert "xvbl1 vdda 0 vbl1 pd_a1 norsa_vbl" in text and "norsa_bias" in text
    source = [line for line in text.splitlines() if line.startswith("vstep ")][0]
    points = numpy.array(source.split("pwl(")[1][:-1].split(), dtype=float).reshape(-1, 2)
    for start, level in decks.HOLDER_STEPS:
        assert numpy.interp(start + 1e-6, points[:, 0], points[:, 1]) == pytest.approx(level)
    assert numpy.interp(1e-6, points[:, 0], points[:, 1]) == 0
    sweep = decks.holder_sweep_deck("h", "n", 0.875, 1.7e-3)
    assert "dc voffset 0.0012 0.002225 5e-05" in sweep
