import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))
sys.path.insert(0, str(ROOT / "tests"))

import spectrum  # noqa: E402
from model.parameters import save  # noqa: E402
from test_model import synthetic_parameters  # noqa: E402


def model_run(folder):
    for corner in ("tt", "ss_cold", "ff_hot"):
        path = folder / "spec" / "model" / corner
        path.mkdir(parents=True)
        save(path / "model_parameters.json", synthetic_parameters())
    return folder


def record(name, run, png):
    return subprocess.run([sys.executable, str(ROOT / "records" / f"{name}.py"), str(run), str(png)],
                          capture_output=True, text=True)


def test_line_charge_of_am241():
    assert spectrum.charge_fc(59.54) == pytest.approx(2.635, rel=1e-3)


@pytest.mark.parametrize("name", ["linearity", "detector"])
def test_record_writes_its_table_and_figure(tmp_path, name):
    png = tmp_path / "record.png"
    result = record(name, model_run(tmp_path / "run"), png)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("\n| tt |") >= 1
    assert png.stat().st_size > 1000


def test_train_record_falls_from_rest_and_settles(tmp_path):
    png = tmp_path / "record.png"
    result = record("train", model_run(tmp_path / "run"), png)
    assert result.returncode == 0, result.stderr
    rows = {int(line.split("|")[1]): float(line.split("|")[3])
            for line in result.stdout.splitlines() if line[:3].strip("| ").isdigit()}
    assert rows[1] == pytest.approx(0.0, abs=1e-6)
    assert rows[300] < rows[10] < 0
    assert rows[300] == pytest.approx(rows[100], abs=0.05)
    assert png.stat().st_size > 1000


def test_linearity_record_slope_is_near_the_model_gain(tmp_path):
    result = record("linearity", model_run(tmp_path / "run"), tmp_path / "record.png")
    rows = [line.split("|") for line in result.stdout.splitlines() if line.startswith("| tt")]
    assert float(rows[0][2]) == pytest.approx(16 * 2 * 2.718281828 ** -2 * 4, rel=0.2)


@pytest.mark.parametrize("name", ["linearity", "detector", "spectrum", "train"])
def test_record_without_a_model_run_fails(tmp_path, name):
    result = record(name, tmp_path / "nothing", tmp_path / "record.png")
    assert result.returncode != 0
    assert not (tmp_path / "record.png").exists()
