import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import inl  # noqa: E402

CHARGES = [0.5, 1.0, 2.0, 4.0, 8.0, 15.0]
CASE = ROOT / "tests" / "cases" / "linearity_bump.log"


def straight(slope=30.0, offset=5.0):
    return {q: slope * q + offset for q in CHARGES}


def residuals(bumps):
    """Residuals of a least-squares line for bumps on a straight line, from the hat matrix."""
    count = len(CHARGES)
    mean = sum(CHARGES) / count
    spread = sum((q - mean) ** 2 for q in CHARGES)
    result = {}
    for i in CHARGES:
        total = bumps.get(i, 0.0)
        for j, bump in bumps.items():
            total -= bump * (1 / count + (i - mean) * (j - mean) / spread)
        result[i] = total
    return result


def log_text(heights):
    names = {value: key for key, value in inl.CHARGES_FC.items()}
    return "".join(f"{names[q]} = {h}\n" for q, h in heights.items())


# KNOWN ANSWERS
def test_straight_line_has_no_nonlinearity():
    _, _, value, slope = inl.nonlinearity(straight())
    assert value == pytest.approx(0, abs=1e-9)
    assert slope == pytest.approx(30.0)


def test_one_bump_gives_its_share_of_full_scale():
    heights = straight()
    heights[2.0] += 4.55
    deviations, worst, value, _ = inl.nonlinearity(heights)
    expected = residuals({2.0: 4.55})
    assert worst == 2.0
    assert deviations[2.0] == pytest.approx(expected[2.0], rel=1e-9)
    assert value == pytest.approx(100 * expected[2.0] / heights[15.0], rel=1e-9)
    assert value == pytest.approx(0.7721, abs=1e-4)


def test_sign_of_the_deviation_follows_the_bump():
    for bump in (4.55, -4.55):
        heights = straight()
        heights[4.0] += bump
        deviations, worst, value, _ = inl.nonlinearity(heights)
        assert worst == 4.0
        assert (deviations[4.0] > 0) == (bump > 0)
        assert value > 0


def test_larger_of_two_bumps_in_either_order():
    for first, second in ((3.0, -6.0), (-6.0, 3.0)):
        heights = straight()
        heights[1.0] += first
        heights[8.0] += second
        deviations, worst, value, _ = inl.nonlinearity(heights)
        expected = residuals({1.0: first, 8.0: second})
        picked = max(expected, key=lambda q: abs(expected[q]))
        assert worst == picked
        assert worst == (8.0 if abs(second) > abs(first) else 1.0)
        assert value == pytest.approx(100 * abs(expected[picked]) / heights[15.0], rel=1e-9)


def test_full_scale_is_the_measured_15_fc_height():
    heights = straight()
    heights[2.0] += 4.55
    deviations, _, value, _ = inl.nonlinearity(heights)
    raised = {q: h + 100.0 for q, h in heights.items()}
    raised_deviations, _, raised_value, _ = inl.nonlinearity(raised)
    assert raised_deviations[2.0] == pytest.approx(deviations[2.0], rel=1e-9)
    assert raised_value == pytest.approx(value * heights[15.0] / raised[15.0], rel=1e-9)
    doubled = {q: 2 * h for q, h in heights.items()}
    assert inl.nonlinearity(doubled)[2] == pytest.approx(value, rel=1e-9)


# LOG INPUT
def test_case_log_reads_six_heights():
    heights = inl.read_heights(CASE)
    assert heights == {0.5: 20.0, 1.0: 35.0, 2.0: 69.55, 4.0: 125.0, 8.0: 245.0, 15.0: 455.0}


def test_command_prints_the_known_answer():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "inl.py"), str(CASE)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "inl_pct = 0.7721" in result.stdout
    assert "worst_fc = 2" in result.stdout


def test_missing_log_fails(tmp_path):
    with pytest.raises(inl.LinearityError):
        inl.read_heights(tmp_path / "absent.log")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "inl.py"),
                             str(tmp_path / "absent.log")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "inl_pct" not in result.stdout


def test_missing_height_fails(tmp_path):
    heights = straight()
    del heights[8.0]
    path = tmp_path / "short.log"
    path.write_text(log_text(heights))
    with pytest.raises(inl.LinearityError, match="height_8fc"):
        inl.read_heights(path)


@pytest.mark.parametrize("text", ["1.2.3", "nan", "0", "-35", "$&height_4fc"])
def test_garbled_height_fails(tmp_path, text):
    lines = log_text(straight()).replace("height_4fc = 125.0", f"height_4fc = {text}")
    path = tmp_path / "garbled.log"
    path.write_text(lines)
    with pytest.raises(inl.LinearityError, match="height_4fc"):
        inl.read_heights(path)


def test_repeated_height_fails(tmp_path):
    path = tmp_path / "twice.log"
    path.write_text(log_text(straight()) + "height_2fc = 65.0\n")
    with pytest.raises(inl.LinearityError, match="twice"):
        inl.read_heights(path)
