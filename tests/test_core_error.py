"""Trimmed error of the core's operating points."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ardenz import backend, core_error
from ardenz.core_error import PointsError, errors, read_points, worst

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
SLOPE = 1 / 830.0


def point_lines(temp, x):
    """Print lines of both states for a pair with X, QA 4 mV above QB and unequal dVbe."""
    dvbe_a, dvbe_b = 0.041, 0.043
    vbe_a = x * (dvbe_a + dvbe_b) / 2 + 0.002
    vbe_b = x * (dvbe_a + dvbe_b) / 2 - 0.002
    state_a = [("vbel_a", vbe_a), ("vbeh_a", vbe_b + dvbe_b)]
    state_b = [("vbel_b", vbe_b), ("vbeh_b", vbe_a + dvbe_a)]
    return ([("temp", temp)] + state_a, [("temp", temp)] + state_b)


def write_points(path, error_cold, error_hot, alpha=backend.ALPHA):
    """Points whose trimmed T misses the true one by the given errors at -40 and 125 C, in the deck's order."""
    miss = {0.0: 0.0, 100.0: 0.0, -40.0: error_cold, 125.0: error_hot}
    blocks = {}
    for temp, error in miss.items():
        mu = 0.33 + SLOPE * (temp + error)
        blocks[temp] = point_lines(temp, alpha * (1 - mu) / mu)
    lines = [block[state] for state in (0, 1) for block in blocks.values()]
    text = "".join(f"{name} = {value:.10e}\n" for block in lines for name, value in block)
    path.write_text(text)
    return path


def run_module(folder):
    return subprocess.run([sys.executable, "-m", "ardenz.core_error", "--folder", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("cold, hot, expected", [
    (0.30, -0.20, 0.30),
    (0.20, -0.30, -0.30),
    (-0.30, 0.20, -0.30),
    (-0.20, 0.30, 0.30),
    (0.25, 0.10, 0.25),
])
def test_known_errors(tmp_path, cold, hot, expected):
    print(f"core_error: {cold:+.2f} C at -40 C and {hot:+.2f} C at 125 C")
    found = errors(read_points(write_points(tmp_path / "core_points.txt", cold, hot)))
    assert found[-40.0][1] == pytest.approx(cold, abs=1e-6)
    assert found[125.0][1] == pytest.approx(hot, abs=1e-6)
    assert found[0.0][1] == pytest.approx(0, abs=1e-9)
    assert found[100.0][1] == pytest.approx(0, abs=1e-9)
    assert worst(found[temp][1] for temp in core_error.END_TEMPS) == pytest.approx(expected, abs=1e-6)


def test_printed_figures(tmp_path):
    print("core_error: the module prints X at each temperature and the signed worst error")
    write_points(tmp_path / "core_points.txt", 0.12, -0.41)
    result = run_module(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["error_m40_c"]) == pytest.approx(0.12, abs=1e-4)
    assert float(printed["error_125_c"]) == pytest.approx(-0.41, abs=1e-4)
    assert float(printed["core_error_c"]) == pytest.approx(-0.41, abs=1e-4)
    assert set(printed) >= {"x_m40", "x_0", "x_100", "x_125"}


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.3], -0.3), ([-0.3, 0.1], -0.3), ([0.3, -0.1], 0.3), ([-0.1, 0.3], 0.3), ([0.2], 0.2),
])
def test_worst_keeps_sign(values, expected):
    print(f"core_error: worst of {values}")
    assert worst(values) == expected


def test_worst_of_nothing_fails():
    print("core_error: no values to judge must fail")
    with pytest.raises(PointsError):
        worst([])


def test_alpha_of_the_back_end(tmp_path):
    print("core_error: mu takes the back end's alpha unless told otherwise")
    points = read_points(write_points(tmp_path / "core_points.txt", 0.0, 0.0))
    assert errors(points)[-40.0][1] == pytest.approx(0, abs=1e-6)
    assert abs(errors(points, alpha=1.25 * backend.ALPHA)[-40.0][1]) > 0.1


def test_typical_run(tmp_path):
    print("core_error: the deck's own output at typical, against the formulas written out")
    points = read_points(CASES / "core_points_typical.txt")
    ratio = {}
    for temp, point in points.items():
        low = point["op_vbel_a"] + point["op_vbel_b"]
        ratio[temp] = low / (point["op_vbeh_a"] + point["op_vbeh_b"] - low)
    mu = {temp: backend.ALPHA / (backend.ALPHA + x) for temp, x in ratio.items()}
    gain = 100 / (mu[100.0] - mu[0.0])
    found = errors(points)
    for temp in (-40.0, 125.0):
        assert found[temp][0] == pytest.approx(ratio[temp], rel=1e-12)
        assert found[temp][1] == pytest.approx(gain * (mu[temp] - mu[0.0]) - temp, abs=1e-9)
    assert found[-40.0][1] == pytest.approx(0.1331, abs=1e-4)
    assert found[125.0][1] == pytest.approx(-0.0655, abs=1e-4)


@pytest.mark.parametrize("case, message", [
    ("core_points_garbled.txt", "unreadable value"),
    ("core_points_short.txt", "no op_vbel_b, op_vbeh_b at 125 C"),
    ("empty.txt", "temperatures"),
])
def test_bad_points_fail(tmp_path, case, message):
    print(f"core_error: {case} must fail")
    with pytest.raises(PointsError, match=message):
        read_points(CASES / case)
    shutil.copy(CASES / case, tmp_path / "core_points.txt")
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert "core_error_c" not in result.stdout


def test_missing_file_fails(tmp_path):
    print("core_error: a run folder without points must fail")
    with pytest.raises(PointsError, match="wrote no operating points"):
        read_points(tmp_path / "core_points.txt")
    assert run_module(tmp_path).returncode != 0


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("temp = 1.2500000000e+02", "temp = 2.7000000000e+01"), "temperatures"),
    (lambda text: text.replace("vbeh_b", "vbeh_x", 1), "unknown name"),
    (lambda text: text.replace("vbel_a", "vbeh_a", 1), "given twice"),
    (lambda text: text.split("\n", 1)[1], "before any temperature"),
    (lambda text: text.replace("vbel_b = 5.", "vbel_b = 0.", 1), "not an operating point"),
    (lambda text: text.replace("vbel_a = 7.1562035651e-01", "vbel_a = nan"), "not a number"),
])
def test_edited_points_fail(tmp_path, edit, message):
    print(f"core_error: edited points must fail with {message!r}")
    path = tmp_path / "core_points.txt"
    path.write_text(edit((CASES / "core_points_typical.txt").read_text()))
    with pytest.raises(PointsError, match=message):
        read_points(path)
