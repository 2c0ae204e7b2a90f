"""Swing of QA's own node read from wrdata waveforms."""

import numpy as np
import pytest

from ardenz.gaps import LINES, GapError
from ardenz.swing import measure, ratio

SUPPLY = 3.3
PERIOD = 5e-6
NS = 1e-9

# Levels in each state of the pair; the window starts in the middle of phase 2
STATE_A = {"NA": 0.700, "VBEL": 0.700, "VBEH": 0.744}
STATE_B = {"NA": 0.742, "VBEL": 0.706, "VBEH": 0.742}


def grid():
    edges = [1250, 1300, 1320, 3750, 3800, 3820]
    dense = np.concatenate([np.linspace(e - 40, e + 40, 81) * NS for e in edges])
    return np.unique(np.concatenate([np.linspace(0, PERIOD, 501), dense]))


def phase_columns(time, swap=True, swap_inverted=False, ph1_pulses=1):
    ph2 = np.where(time < 1250 * NS, 1.0, 0.0) + np.where(time >= 3800 * NS, 1.0, 0.0)
    ph1 = ((time >= 1300 * NS) & (time < 3750 * NS)).astype(float)
    if ph1_pulses == 2:
        ph1[(time >= 2000 * NS) & (time < 2100 * NS)] = 0.0
    state_b = (time < 1320 * NS) | (time >= 3820 * NS)
    if swap_inverted:
        state_b = ~state_b
    swap_line = state_b.astype(float) if swap else np.ones_like(time)
    levels = {"PH1": ph1, "PH1D": ph1, "PH2": ph2, "PH2D": ph2, "STROBE": np.zeros_like(time), "SWAP": swap_line}
    return [SUPPLY * levels[line] for line in LINES], state_b


def node_columns(time, state_b, swap=True):
    """NA, VBEL and VBEH following the state, or held in state B for a pair that never swaps."""
    held = np.ones_like(time, dtype=bool) if not swap else state_b
    return [np.where(held, STATE_B[node], STATE_A[node]) for node in ("NA", "VBEL", "VBEH")]


def write(tmp_path, swap=True, swap_inverted=False, ph1_pulses=1, nodes=None):
    time = grid()
    phases, state_b = phase_columns(time, swap, swap_inverted, ph1_pulses)
    np.savetxt(tmp_path / "phases.txt", np.column_stack([c for level in phases for c in (time, level)]))
    columns = nodes if nodes is not None else node_columns(time, state_b, swap)
    np.savetxt(tmp_path / "swing.txt", np.column_stack([c for level in columns for c in (time, level)]))
    return tmp_path / "phases.txt", tmp_path / "swing.txt"


def test_ratio_known_answer():
    print("swing: a step of 42 mV over 44 and 36 mV is 1.05")
    assert ratio(0.700, 0.742, 0.700, 0.744, 0.706, 0.742) == pytest.approx(1.05, abs=1e-9)


def test_swapping_pair(tmp_path):
    print("swing: a pair that swaps reads 1.05 from the waveforms")
    assert measure(*write(tmp_path), SUPPLY, 0, PERIOD) == pytest.approx(1.05, abs=1e-6)


def test_pair_that_never_swaps(tmp_path):
    print("swing: a pair held in state B reads 0")
    assert measure(*write(tmp_path, swap=False), SUPPLY, 0, PERIOD) == pytest.approx(0, abs=1e-9)


def test_inverted_swap(tmp_path):
    print("swing: state B in phase 1 reads -1.05")
    assert measure(*write(tmp_path, swap_inverted=True), SUPPLY, 0, PERIOD) == pytest.approx(-1.05, abs=1e-6)


def test_reads_before_the_edges(tmp_path):
    print("swing: a kick on NA as PH1 falls is not read")
    time = grid()
    phases, state_b = phase_columns(time)
    nodes = node_columns(time, state_b)
    nodes[0] = nodes[0] + 0.02 * ((time >= 3749 * NS) & (time < 3760 * NS))
    assert measure(*write(tmp_path, nodes=nodes), SUPPLY, 0, PERIOD) == pytest.approx(1.05, abs=1e-6)


def test_two_phase_ends_fail(tmp_path):
    print("swing: two falls of PH1 in the window must fail")
    with pytest.raises(GapError, match="PH1 falls 2 times"):
        measure(*write(tmp_path, ph1_pulses=2), SUPPLY, 0, PERIOD)


def test_window_without_phase_end_fails(tmp_path):
    print("swing: a window that misses the end of phase 2 must fail")
    with pytest.raises(GapError, match="PH2 falls 0 times"):
        measure(*write(tmp_path), SUPPLY, 1500 * NS, PERIOD)


def test_missing_node_file_fails(tmp_path):
    print("swing: no node waveform")
    phases, nodes = write(tmp_path)
    nodes.unlink()
    with pytest.raises(GapError, match="no waveform file"):
        measure(phases, nodes, SUPPLY, 0, PERIOD)


def test_missing_column_fails(tmp_path):
    print("swing: NA left out of the node waveform")
    time = grid()
    _, state_b = phase_columns(time)
    columns = node_columns(time, state_b)[1:]
    with pytest.raises(GapError, match="fewer lines"):
        measure(*write(tmp_path, nodes=columns), SUPPLY, 0, PERIOD)


def test_garbled_node_file_fails(tmp_path):
    print("swing: a node waveform with text in it")
    phases, nodes = write(tmp_path)
    lines = nodes.read_text().splitlines()
    lines[100] = lines[100].replace("e-01", "e-0x", 1)
    nodes.write_text("\n".join(lines) + "\n")
    with pytest.raises(GapError, match="unreadable"):
        measure(phases, nodes, SUPPLY, 0, PERIOD)


def test_unbiased_core_fails():
    print("swing: VBEH below VBEL must fail")
    with pytest.raises(GapError, match="not biased"):
        ratio(0.0, 0.0, 0.0, 0.0, 0.0, 0.0)
    with pytest.raises(GapError, match="not a number"):
        ratio(0.7, float("nan"), 0.7, 0.74, 0.7, 0.74)
