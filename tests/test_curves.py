import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import curves  # noqa: E402


# WRDATA FILES

def test_pulse_height_and_gain():
    table = curves.read_table(CASES / "curves_pulse.dat")
    height = curves.pulse_height(table["time"], table["vout"], 3e-6)
    assert height == pytest.approx(0.060, abs=1e-9)
    assert height * 1e3 / 2.0 == pytest.approx(30.0, rel=1e-6)


def test_inverted_pulse_fails():
    table = curves.read_table(CASES / "curves_pulse.dat")
    with pytest.raises(curves.CurveError):
        curves.pulse_height(table["time"], 1.0 - table["vout"], 3e-6)


def test_baseline_is_the_level_before_the_charge():
    table = curves.read_table(CASES / "curves_pulse.dat")
    assert curves.average(table["time"], table["vout"], 0, 3e-6) == pytest.approx(0.5)
    with pytest.raises(curves.CurveError):
        curves.average(table["time"], table["vout"], 20e-6, 30e-6)


def test_rejection_in_db_from_real_and_imaginary_columns():
    table = curves.read_table(CASES / "curves_supply.dat")
    assert curves.rejection_db(table["frequency"], table["vouta"], 1e3) == pytest.approx(20.0, abs=0.01)
    assert curves.rejection_db(table["frequency"], table["voutb"], 1e3) == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(curves.CurveError):
        curves.rejection_db(table["frequency"], table["vouta"], 1e6)


@pytest.mark.parametrize("name", ["curves_garbled.dat", "curves_short_row.dat", "curves_missing.dat"])
def test_bad_data_file_fails(name):
    with pytest.raises(curves.CurveError):
        curves.read_table(CASES / name)


# EDGES

def test_crossing_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([1.8, 1.8, 0.0, 0.0, 1.8])
    assert curves.crossing(time, values, 0.9, rising=False) == pytest.approx(1.5)
    assert curves.crossing(time, values, 0.9, rising=True) == pytest.approx(3.5)
    with pytest.raises(curves.CurveError):
        curves.crossing(time, values, 0.9, rising=False, start=2.0)


# WORST CASES

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_difference_in_both_orders(order):
    first = {order[0]: 1.0, order[1]: 2.0}
    second = {order[0]: 1.001, order[1]: 2.01}
    name, size = curves.worst_difference(first, second)
    assert name == order[1]
    assert size == pytest.approx(0.01)


def test_worst_difference_needs_the_same_nodes():
    with pytest.raises(curves.CurveError):
        curves.worst_difference({"a": 1.0}, {"b": 1.0})


@pytest.mark.parametrize("moving", ["vout0", "vout20"])
def test_worst_drift_in_both_orders(moving):
    time = np.linspace(0, 4e-6, 401)
    columns = {"vout0": np.full_like(time, 0.5), "vout20": np.full_like(time, 0.6)}
    columns[moving] = columns[moving] + np.where(time > 3e-6, 2e-3, 0.0)
    name, drift = curves.worst_drift(time, columns, ["vout0", "vout20"], 4e-6, span=1e-6)
    assert name == moving
    assert drift == pytest.approx(2e-3, rel=0.02)


# RUN LOGS

def test_supply_log_figures_and_worst_node():
    figures = curves.read_figures(CASES / "curves_supply.log")
    assert "level" not in figures
    rest = {"vouta": figures["rest_vouta"], "xduta.csa": figures["rest_xduta.csa"]}
    op = {"vouta": figures["op_vouta"], "xduta.csa": figures["op_xduta.csa"]}
    name, size = curves.worst_difference(rest, op)
    assert name == "xduta.csa"
    assert size == pytest.approx(0.5e-3, abs=1e-9)


@pytest.mark.parametrize("name", ["curves_garbled.log", "curves_error.log", "curves_missing.log"])
def test_bad_run_log_fails(name):
    with pytest.raises(curves.CurveError):
        curves.read_figures(CASES / name)


def test_capacitance_from_name():
    assert curves.capacitance_pf("enc_e_1.5p") == 1.5
    assert curves.capacitance_pf("enc_e_4p") == 4.0
    assert curves.capacitance_pf("enc_e") is None


def test_missing_runs_exit_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "curves.py"), str(tmp_path / "runs"),
                             str(tmp_path / "figures")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no " in result.stderr
    assert not (tmp_path / "figures").exists()
