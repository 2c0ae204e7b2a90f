"""Stage profile of a conversion log."""

from pathlib import Path

import pytest

from ardenz import convert_bench
from ardenz.spice import SimulationError

CASES = Path(__file__).parent / "cases"


def stage_lines(text):
    return [line.split()[1:] for line in text.splitlines() if line.startswith("profile: ")][1:]


def test_counters_read_in_order():
    blocks = convert_bench.read_usage((CASES / "profile_usage.log").read_text())
    assert len(blocks) == 5
    assert [block["Transient timepoints"] for block in blocks] == [100, 200, 300, 400, 500]
    assert blocks[2]["Transient iterations"] == 1500


def test_each_stage_takes_its_difference(capsys):
    convert_bench.print_profile((CASES / "profile_usage.log").read_text())
    out = capsys.readouterr().out
    rows = stage_lines(out)
    assert len(rows) == 6
    for row in rows[:-1]:
        # cpu, clock, load, points, accepted, rejected, newton, per accepted
        assert [float(value) for value in row[-8:]] == [10.0, 12.0, 8.0, 100, 80, 20, 500, 6.25]
    assert [float(value) for value in rows[-1][-8:]] == [50.0, 60.0, 40.0, 500, 400, 100, 2500, 6.25]
    assert "profile_setup_cpu_s = 1.5" in out


def test_missing_stage_fails():
    text = (CASES / "profile_usage.log").read_text()
    cut = text[:text.rindex("Transient analysis time")]
    with pytest.raises(SimulationError):
        convert_bench.print_profile(cut)


def test_missing_cpu_reading_fails():
    text = (CASES / "profile_usage.log").read_text().replace("profile_cpu_s = 1.5\n", "", 1)
    with pytest.raises(SimulationError):
        convert_bench.print_profile(text)
