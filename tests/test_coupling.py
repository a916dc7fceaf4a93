import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import coupling  # noqa: E402

CASE = ROOT / "tests" / "cases" / "coupling_known.spice"


def test_values_with_scale_suffixes():
    assert coupling.value("2.5f") == pytest.approx(2.5e-15)
    assert coupling.value("1e-15") == pytest.approx(1e-15)
    assert coupling.value("3MEG") == pytest.approx(3e6)
    assert coupling.value("4m") == pytest.approx(4e-3)
    assert coupling.value("0.75fF") == pytest.approx(0.75e-15)


def test_known_coupling_in_either_node_order():
    text = CASE.read_text()
    assert coupling.coupling(text, "norsa_core", "csa", "x") == pytest.approx(4.25e-15)
    assert coupling.coupling(text, "norsa_core", "x", "csa") == pytest.approx(4.25e-15)
    assert coupling.coupling(text, "norsa_core", "csa", "vfb") == pytest.approx(1.25e-15)


def test_command_prints_femtofarads():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "coupling.py"), str(CASE)],
                            capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["csa_x_ff"]) == pytest.approx(4.25)
    assert float(figures["csa_vfb_ff"]) == pytest.approx(1.25)


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "coupling.py"),
                             str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "csa_x_ff" not in result.stdout


def test_garbled_value_fails():
    text = CASE.read_text().replace("c1 csa x 2.5f", "c1 csa x 2.5q5")
    with pytest.raises(coupling.NetlistError):
        coupling.coupling(text, "norsa_core", "csa", "x")


def test_missing_cell_or_port_fails():
    text = CASE.read_text()
    with pytest.raises(coupling.NetlistError):
        coupling.coupling(text.replace("norsa_core", "norsa_other"), "norsa_core", "csa", "x")
    with pytest.raises(coupling.NetlistError):
        coupling.coupling(text, "norsa_core", "csa", "vbias")
