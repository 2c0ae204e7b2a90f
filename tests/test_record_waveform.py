"""Decisions read back from the convert bench's monitor waveform."""

import numpy as np
import pytest

from ardenz.convert_bench import PERIOD, read_decisions
from ardenz.decisions import RecordError


def write_waveform(path, bits, skew=0.0):
    """Tag toggles once a period; the bit changes with it (plus a skew)."""
    time = [0.0]
    tag = [0.0]
    bit = [0.0]
    level = 0.0
    for index, value in enumerate(bits):
        edge = (index + 1) * PERIOD
        time += [edge, edge + 1e-9, edge + skew + 2e-9]
        tag += [level, 1.0 - level, 1.0 - level]
        bit += [bit[-1], bit[-1], float(value)]
        level = 1.0 - level
    time.append((len(bits) + 2) * PERIOD)
    tag.append(tag[-1])
    bit.append(bit[-1])
    data = np.column_stack([time, tag, time, bit])
    np.savetxt(path, data)


def test_bits_in_order(tmp_path):
    bits = [1, 0, 0, 1, 1, 0, 1, 1, 1, 0]
    write_waveform(tmp_path / "record.txt", bits)
    assert read_decisions(tmp_path / "record.txt") == bits


def test_bit_late_by_a_little(tmp_path):
    bits = [0, 1, 1, 0]
    write_waveform(tmp_path / "record.txt", bits, skew=50e-9)
    assert read_decisions(tmp_path / "record.txt") == bits


def test_missing_columns_fail(tmp_path):
    np.savetxt(tmp_path / "record.txt", np.column_stack([np.arange(5.0), np.zeros(5)]))
    with pytest.raises(RecordError, match="no tag and bit columns"):
        read_decisions(tmp_path / "record.txt")


def test_empty_file_fails(tmp_path):
    (tmp_path / "record.txt").write_text("")
    with pytest.raises(RecordError, match="wrote nothing"):
        read_decisions(tmp_path / "record.txt")
