import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


def test_shot_noise_is_2qi_at_every_temperature():
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    result = subprocess.run([ngspice, "-b", "detector_noise.sp"], cwd=CASES, check=True,
                            capture_output=True, text=True)
    figures = dict(re.findall(r"^(shot_noise_\d+) = (\S+)$", result.stdout, re.M))
    assert sorted(figures) == ["shot_noise_0", "shot_noise_27", "shot_noise_70"]
    expected = math.sqrt(2 * 1.602177e-19 * 1e-9)
    for name, value in figures.items():
        assert float(value) == pytest.approx(expected, rel=0.01), name
