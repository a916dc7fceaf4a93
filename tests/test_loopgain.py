import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loopgain  # noqa: E402


def two_pole(gain, pole1, pole2):
    return lambda s: gain / ((1 + s / pole1) * (1 + s / pole2))


def probe_runs(forward, output_resistance, load, s):
    """Probe readings of a loop made of v_e = -forward * v_b behind a resistance into a load on b."""
    a = forward(s)
    z = load(s)
    vb1 = 1 / (1 + a + output_resistance / z)
    va1 = vb1 - 1
    v2 = 1 / ((1 + a) / output_resistance + 1 / z)
    ip2 = -v2 / z
    return va1, vb1, ip2


def sweep(start=1e2, stop=1e10, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def exact_margin(ratio):
    """Phase margin of a loop with two real poles, by bisection on the crossing."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(ratio(2j * math.pi * middle)) > 1:
            low = middle
        else:
            high = middle
    crossing = math.sqrt(low * high)
    return 180 + math.degrees(cmath.phase(ratio(2j * math.pi * crossing))), crossing


# KNOWN ANSWERS
def test_loaded_probe_gives_the_return_ratio():
    forward = two_pole(2000, 2 * math.pi * 1e4, 2 * math.pi * 3e6)
    load = lambda s: 1 / (1 / 2e5 + s * 5e-12)
    for frequency in (1e3, 1e5, 1e6, 1e7):
        s = 2j * math.pi * frequency
        gain = loopgain.loop_gain(*probe_runs(forward, 5e4, load, s))
        expected = forward(s) * load(s) / (5e4 + load(s))
        assert abs(gain - expected) < 1e-9 * abs(expected)


def test_margin_of_two_pole_loop():
    pole1, pole2 = 2 * math.pi * 1e4, 2 * math.pi * 2e6
    ratio = two_pole(1000, pole1, pole2)
    frequencies = sweep()
    gains = [ratio(2j * math.pi * f) for f in frequencies]
    margin, crossing = loopgain.phase_margin(frequencies, gains)
    expected_margin, expected_crossing = exact_margin(ratio)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    doubled = [2 * gain for gain in gains]
    assert loopgain.phase_margin(frequencies, doubled)[0] < margin - 5


def test_smallest_margin_of_two_crossings_in_either_order():
    frequencies = sweep(1e2, 1e8, 50)

    def piecewise(points, f):
        x = math.log10(f)
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 <= x <= x1:
                return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
        raise ValueError(f)

    def gains(first_margin, second_margin):
        decibels = [(2, 40), (4, 0), (4.3, -6), (4.5, 0), (5, 10), (6, 0), (8, -40)]
        degrees = [(2, 0), (4, first_margin - 180), (4.5, first_margin - 180),
                   (6, second_margin - 180), (8, second_margin - 180)]
        return [10 ** (piecewise(decibels, f) / 20)
                * cmath.exp(1j * math.radians(piecewise(degrees, f))) for f in frequencies]

    assert loopgain.phase_margin(frequencies, gains(40, 70))[0] == pytest.approx(40, abs=0.5)
    assert loopgain.phase_margin(frequencies, gains(70, 40))[0] == pytest.approx(40, abs=0.5)


def test_leading_phase_is_read_at_the_crossing():
    ratio = two_pole(1000, 2 * math.pi * 1e4, 2 * math.pi * 2e6)
    pole = 2 * math.pi * 3e3
    turn = lambda s: ((1 + s / pole) / (1 - s / pole)) ** 2
    frequencies = sweep()
    plain = loopgain.phase_margin(frequencies, [ratio(2j * math.pi * f) for f in frequencies])
    leading = [ratio(2j * math.pi * f) * turn(2j * math.pi * f) for f in frequencies]
    margin, crossing = loopgain.phase_margin(frequencies, leading)
    assert margin == pytest.approx(plain[0], abs=0.3)
    assert crossing == pytest.approx(plain[1], rel=0.01)


def test_positive_feedback_is_refused():
    frequencies = sweep()
    ratio = two_pole(1000, 2 * math.pi * 1e4, 2 * math.pi * 2e6)
    gains = [-ratio(2j * math.pi * f) for f in frequencies]
    with pytest.raises(loopgain.ProbeError):
        loopgain.phase_margin(frequencies, gains)


def test_no_crossing_is_refused():
    frequencies = sweep(1e2, 1e4)
    ratio = two_pole(1000, 2 * math.pi * 1e6, 2 * math.pi * 2e7)
    with pytest.raises(loopgain.ProbeError):
        loopgain.phase_margin(frequencies, [ratio(2j * math.pi * f) for f in frequencies])


# INPUT FILES
def write_probe(path, rows):
    lines = [" frequency va1 va1 vb1 vb1 ip2 ip2"]
    for f, va1, vb1, ip2 in rows:
        lines.append(" ".join(f"{x:.9e}" for x in (f, va1.real, va1.imag, vb1.real, vb1.imag,
                                                    ip2.real, ip2.imag)))
    path.write_text("\n".join(lines) + "\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(loopgain.ProbeError):
        loopgain.read_probe(tmp_path / "csa_loop.txt")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "loopgain.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "csa_loop.txt"
    forward = two_pole(1000, 2 * math.pi * 1e4, 2 * math.pi * 2e6)
    load = lambda s: 1 / (1 / 2e5 + s * 5e-12)
    rows = [(f,) + probe_runs(forward, 5e4, load, 2j * math.pi * f) for f in sweep(1e3, 1e8, 5)]
    write_probe(path, rows)
    assert len(loopgain.read_probe(path)) == len(rows)
    text = path.read_text().splitlines()
    text[3] = text[3].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(loopgain.ProbeError):
        loopgain.read_probe(path)
    path.write_text("\n".join(text[:2]) + "\n")
    with pytest.raises(loopgain.ProbeError):
        loopgain.read_probe(path)


# NGSPICE CASE
def test_known_loops_through_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    shutil.copy(ROOT / "tests" / "cases" / "loop_known.sp", tmp_path)
    subprocess.run([ngspice, "-b", "loop_known.sp"], cwd=tmp_path, check=True,
                   capture_output=True)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "loopgain.py"), str(tmp_path)],
                            capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())

    def known(gm):
        s_load = lambda s: 1 / (1 / 2e5 + s * 5e-12)
        return lambda s: gm * 1e5 / (1 + s * 1e-6) * s_load(s) / (5e4 + s_load(s))

    for loop, gm in (("csa", 1e-3), ("shaper", 2e-3), ("vrep", 0.5e-3), ("vgf", 1.5e-3),
                     ("holder", 3e-3), ("holder_fast", 0.8e-3)):
        margin, crossing = exact_margin(known(gm))
        assert float(figures[f"{loop}_pm_deg"]) == pytest.approx(margin, abs=0.3)
        assert float(figures[f"{loop}_crossing_mhz"]) == pytest.approx(crossing / 1e6, rel=0.01)


def test_one_loop_alone_prints_bare_names(tmp_path):
    forward = two_pole(2000, 2 * math.pi * 1e4, 2 * math.pi * 3e6)
    load = lambda s: 1 / (1 / 2e5 + s * 5e-12)
    rows = [(f,) + probe_runs(forward, 5e4, load, 2j * math.pi * f) for f in sweep(1e2, 1e9, 40)]
    write_probe(tmp_path / "csa_loop.txt", rows)
    script = str(ROOT / "benches" / "loopgain.py")
    result = subprocess.run([sys.executable, script, str(tmp_path), "--only", "csa"],
                            capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"pm_deg", "crossing_mhz"}
    gains = [loopgain.loop_gain(*row[1:]) for row in rows]
    margin, crossing = loopgain.phase_margin([row[0] for row in rows], gains)
    assert float(figures["pm_deg"]) == pytest.approx(margin, abs=0.01)
    assert float(figures["crossing_mhz"]) == pytest.approx(crossing / 1e6, rel=1e-3)
    for wrong in (["--only"], ["--only", "x"]):
        refused = subprocess.run([sys.executable, script, str(tmp_path)] + wrong,
                                 capture_output=True, text=True)
        assert refused.returncode != 0 and "pm_deg" not in refused.stdout
