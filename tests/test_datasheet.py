"""Datasheet readers against known inputs and garbled ones."""

import numpy as np
import pytest

from ardenz import datasheet


def test_period_average_of_a_pulse_train():
    # 1 uA for the first fifth of each 5 us period, nothing otherwise
    time = np.linspace(0, 50e-6, 50001)
    current = np.where((time % 5e-6) < 1e-6, 1e-6, 0.0)
    centres, means = datasheet.period_average(time, current, 5e-6)
    assert len(means) == 10
    assert centres[0] == pytest.approx(2.5e-6)
    assert means == pytest.approx(np.full(10, 0.2e-6), rel=2e-3)


def test_period_average_follows_a_step():
    time = np.linspace(0, 20e-6, 2001)
    current = np.where(time < 10e-6, 2.0, 6.0)
    _, means = datasheet.period_average(time, current, 5e-6)
    assert means[0] == pytest.approx(2.0) and means[-1] == pytest.approx(6.0)
    assert means[0] < means[-1]


def test_table_rows_read(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n"
        "| supply current | at most 40 | 25.9 | uA | typical | 25.9 | 25.9 | met on the schematic |\n")
    rows = datasheet.read_table(table)
    assert rows["supply current"]["worst"] == "25.9"
    assert rows["supply current"]["where"] == "typical"


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit | Worst |\n|---|---|---|\n| a | b |\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(table)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")
    (tmp_path / "sweep.csv").write_text("temp_c,x_core\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_columns(tmp_path / "sweep.csv", ["temp_c", "x_model"])


def test_wrdata_with_too_few_columns_fails(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("0 1\n1e-9 2\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_wrdata(path, 2)
    time, (value,) = datasheet.load_wrdata(path, 1)
    assert value.tolist() == [1.0, 2.0]
