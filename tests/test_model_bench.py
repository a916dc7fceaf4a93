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
sys.path.insert(0, str(ROOT))

from model import core, shaper  # noqa: E402
from model.parameters import ModelError  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

LINEAR = {"gain": 4.5e12, "tau1": 320e-9, "tau_a": 35e-9, "tau2": 180e-9, "tau3": 60e-9}


def sampled(pulses, steps, end, step=5e-9, scale=1.0):
    time = numpy.arange(0, end, step)
    text = bench.pwl(pulses, scale, steps).split()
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
    data = bench.read_columns(CASES / "model_wrdata.txt", ["drawn", "vout"])
    assert data["time"][1] == pytest.approx(1e-9)
    assert data["vout"][2] == pytest.approx(0.577)
    assert data["drawn"][3] == pytest.approx(-2e-8)


def test_wrdata_with_a_garbled_row_fails():
    with pytest.raises(ModelError):
        bench.read_columns(CASES / "model_wrdata_garbled.txt", ["drawn", "vout"])


def test_wrdata_with_missing_columns_or_file_fails(tmp_path):
    with pytest.raises(ModelError):
        bench.read_columns(CASES / "model_wrdata.txt", ["drawn", "vout", "extra"])
    with pytest.raises(ModelError):
        bench.read_columns(tmp_path / "core.txt", ["drawn"])


def test_figure_must_be_printed_once_as_a_number():
    assert bench.figure("channel_height_mv = 440.68\n", "channel_height_mv") == pytest.approx(440.68)
    for log in ("", "channel_height_mv = nan(x)\n",
                "channel_height_mv = 1\nchannel_height_mv = 2\n"):
        with pytest.raises(ModelError):
            bench.figure(log, "channel_height_mv")


def test_simulate_passes_a_good_deck_and_fails_a_broken_one(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    (tmp_path / ".spiceinit").write_text(bench.SPICEINIT)
    good = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert "v(b) = 5.0" in bench.simulate(tmp_path, "good", good)
    broken = "* divider\nv1 a 0 1\nr1 a b 1k\nxmissing b 0 nothing\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ModelError):
        bench.simulate(tmp_path, "broken", broken)


def test_bench_without_its_run_folder_exits_non_zero():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "model:" in result.stderr


# SHAPER RUN
def shaper_record(sign=1.0):
    pulses = bench.SHAPER_PULSES + bench.SHAPER_TOP_PULSES
    time, current = sampled(pulses, bench.SHAPER_STEPS, bench.SHAPER_END + 1e-6)
    step = time[1] - time[0]
    vout = 0.5 + shaper.respond(current, step, LINEAR, settle=0)
    return {"time": time, "drawn": sign * current, "vout": vout}


def test_shaper_run_of_a_linear_shaper_gives_unit_ratios_and_its_dc_gain():
    linear, large, rest = bench.shaper_parameters(shaper_record())
    assert linear["gain"] * linear["tau1"] == pytest.approx(LINEAR["gain"] * LINEAR["tau1"], rel=0.01)
    assert large["ratio"] == pytest.approx([1.0] * len(large["ratio"]), abs=3e-3)
    assert large["top_ratio"] == pytest.approx([1.0, 1.0], abs=3e-3)
    assert large["top_added_na"] == pytest.approx(144.0)
    assert rest["added_na"] == [0.0, 16.0, 48.0, 144.0]
    expected = [0.5 + LINEAR["gain"] * LINEAR["tau1"] * added * 1e-9 for added in rest["added_na"]]
    assert rest["vout_v"] == pytest.approx(expected, rel=1e-3)


def test_shaper_run_with_the_current_reversed_fails():
    with pytest.raises(ModelError):
        bench.shaper_parameters(shaper_record(sign=-1.0))


# CORE RUN
def core_record(transfer=0.97, rise=110e-9):
    step = 2e-9
    time = numpy.arange(0, bench.CORE_END + step / 2, step)
    leakage = numpy.full(time.size, bench.BASE_LEAKAGE)
    for start, added in bench.CORE_STEPS:
        leakage += numpy.where(time >= start, added, 0.0)
    drawn = core.COPIES * leakage * 1e-9
    for charge, start in bench.CORE_PULSES:
        delayed = time - start
        shape = numpy.where(delayed >= 0, numpy.exp(-numpy.clip(delayed, 0, None) / rise), 0.0)
        drawn += core.COPIES * transfer * charge * 1e-15 * shape * -numpy.expm1(-step / rise) / step
    return {"time": time, "drawn": drawn}


def test_core_run_gives_transfer_leakage_and_dc_current():
    pulses, drawn = bench.core_parameters(core_record())
    assert [pulse["charge_fc"] for pulse in pulses] == [q for q, _ in bench.CORE_PULSES]
    assert [pulse["leakage_na"] for pulse in pulses] == [1.0] * 6 + [10.0] * 2
    for pulse in pulses:
        assert pulse["transfer"] == pytest.approx(0.97, rel=5e-3)
    assert drawn["leakage_na"] == [1.0, 2.0, 4.0, 10.0]
    assert drawn["drawn_na"] == pytest.approx([16.0, 32.0, 64.0, 160.0], rel=1e-3)


def test_core_run_with_the_current_reversed_fails():
    record = core_record()
    record["drawn"] = -record["drawn"]
    with pytest.raises(ModelError):
        bench.core_parameters(record)


# NOISE RUNS
def write_noise(folder, parallel=(1e-27, 3e-27, 1e-26)):
    frequency = numpy.logspace(3, 8, 101)
    omega2 = (2 * numpy.pi * frequency) ** 2
    by_leakage = dict(zip((1.0, 3.0, 10.0), parallel))
    for k, (leakage, extra) in enumerate(bench.NOISE_RUNS, 1):
        detector = (bench.DETECTOR_PF + extra) * 1e-12
        power = by_leakage[leakage] + omega2 * (detector + 1.4e-12) ** 2 * 3e-17
        rows = "".join(f" {f:.10e} {p ** 0.5:.10e}\n" for f, p in zip(frequency, power))
        (folder / f"noise{k}.txt").write_text(" frequency inoise_spectrum\n" + rows)
    channel = by_leakage[1.0] + 5e-28 + omega2 * ((2e-12 + 1.4e-12) ** 2 * 3e-17 + 8e-41)
    rows = "".join(f" {f:.10e} {p ** 0.5:.10e}\n" for f, p in zip(frequency, channel))
    (folder / f"noise{len(bench.NOISE_RUNS) + 1}.txt").write_text(" frequency inoise_spectrum\n" + rows)


def test_noise_runs_give_input_capacitance_and_parallel_density_by_leakage(tmp_path):
    write_noise(tmp_path)
    result = bench.noise_parameters(tmp_path, LINEAR, 1e-7)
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
            bench.noise_parameters(tmp_path, LINEAR, 1e-7)


# DECKS
@pytest.mark.parametrize("deck", ["channel_deck", "shaper_deck", "core_deck", "noise_deck"])
def test_every_deck_includes_the_corner_and_the_extracted_cells(deck, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = getattr(bench, deck)("/run/header.spice", "/run/cells.spice")
    assert text.startswith("* NORSA model")
    assert ".include /run/header.spice\n.include /run/cells.spice\n" in text
    assert "/kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in text
    assert "vdda vdda 0 {vdd}" in text and text.rstrip().endswith(".end")


def test_core_deck_holds_x_at_vrep_and_the_shaper_apart(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = bench.core_deck("h", "n")
    assert "ehold1 xh1 0 vrep1 0 1" in text
    assert "xcore1 vdda 0 vin1 vin1 csa1 x1 " in text
    assert "xshaper1 vdda 0 xs1 xs1 vrep1 " in text
