"""Phase edge gaps read from wrdata waveforms."""

import numpy as np
import pytest

from ardenz.gaps import LINES, GapError, measure

SUPPLY = 3.3
PERIOD = 5e-6
RAMP = 2e-9
NS = 1e-9

# Line levels during phase 2, where the period starts
START_LEVELS = {"PH1": 0.0, "PH1D": 0.0, "PH2": 1.0, "PH2D": 1.0, "STROBE": 0.0, "SWAP": 1.0}
END2 = ["PH2 falls", "STROBE rises", "PH2D falls", "PH1 rises", "SWAP falls", "PH1D rises"]
END1 = ["PH1 falls", "PH1D falls", "PH2 rises", "SWAP rises", "PH2D rises"]


def schedule(end2=(30, 30, 30, 30, 30), end1=(30, 30, 30, 30), first=10, half=2500):
    """Edge times in ns from the gaps at the end of phase 2 and phase 1."""
    times = {}
    t = first
    for key, gap in zip(END2, (0,) + tuple(end2)):
        t += gap
        times[key] = t
    t = half
    for key, gap in zip(END1, (0,) + tuple(end1)):
        t += gap
        times[key] = t
    times["STROBE falls"] = half + 1
    return times


def waveforms(times, supply=SUPPLY, ramp=RAMP, start=START_LEVELS):
    """Piecewise-linear lines whose half-supply crossings fall at the given times (ns)."""
    lines = {}
    for line in LINES:
        points = [(0.0, start[line])]
        edges = sorted((t * NS, key.endswith("rises")) for key, t in times.items() if key.split()[0] == line)
        level = start[line]
        for t, rising in edges:
            target = 1.0 if rising else 0.0
            points += [(t - ramp / 2, level), (t + ramp / 2, target)]
            level = target
        points.append((PERIOD, level))
        lines[line] = np.array(points)
    grid = np.unique(np.concatenate([points[:, 0] for points in lines.values()]))
    return grid, {line: supply * np.interp(grid, p[:, 0], p[:, 1]) for line, p in lines.items()}


def write(path, times, supply=SUPPLY, single=False, order=LINES, names=None, start=START_LEVELS):
    grid, levels = waveforms(times, supply, start=start)
    if single:
        columns = [grid] + [levels[line] for line in order]
        title = ["time"] + [f"v(xdut.{name.lower()})" for name in names or ()]
    else:
        columns = [column for line in order for column in (grid, levels[line])]
        title = [word for name in names or () for word in ("time", f"v(xdut.{name.lower()})")]
    np.savetxt(path, np.column_stack(columns), header=" ".join(title) if names else "", comments="")
    return path


def test_equal_gaps(tmp_path):
    print("gaps: 30 ns everywhere")
    result = measure(write(tmp_path / "w.txt", schedule()), SUPPLY, 0, PERIOD)
    assert result.smallest == pytest.approx(30 * NS, abs=0.05 * NS)
    assert result.sequence == pytest.approx(150 * NS, abs=0.05 * NS)
    assert len(result.gaps) == 9


def test_known_gaps_one_by_one(tmp_path):
    print("gaps: each gap in turn set to 21 ns")
    for position in range(9):
        gaps = [40.0] * 9
        gaps[position] = 21.0
        times = schedule(end2=gaps[:5], end1=gaps[5:])
        result = measure(write(tmp_path / f"w{position}.txt", times), SUPPLY, 0, PERIOD)
        assert result.smallest == pytest.approx(21 * NS, abs=0.05 * NS)
        assert sorted(result.gaps.values())[0] == pytest.approx(21 * NS, abs=0.05 * NS)


def test_smallest_in_either_sequence(tmp_path):
    print("gaps: unequal gaps, smallest at the end of phase 2 and then of phase 1")
    early = measure(write(tmp_path / "a.txt", schedule(end2=(25, 50, 60, 70, 40), end1=(45, 35, 55, 30))),
                    SUPPLY, 0, PERIOD)
    late = measure(write(tmp_path / "b.txt", schedule(end2=(70, 60, 50, 45, 40), end1=(55, 35, 30, 25))),
                   SUPPLY, 0, PERIOD)
    assert early.smallest == pytest.approx(25 * NS, abs=0.05 * NS)
    assert late.smallest == pytest.approx(25 * NS, abs=0.05 * NS)
    assert early.gaps["PH2 falls, STROBE rises"] == pytest.approx(25 * NS, abs=0.05 * NS)
    assert late.gaps["SWAP rises, PH2D rises"] == pytest.approx(25 * NS, abs=0.05 * NS)


def test_longest_sequence_in_either_order(tmp_path):
    print("gaps: the longer sequence is taken, whichever phase it ends")
    end2_longer = measure(write(tmp_path / "a.txt", schedule(end2=(50, 50, 50, 50, 50), end1=(30, 30, 30, 30))),
                          SUPPLY, 0, PERIOD)
    end1_longer = measure(write(tmp_path / "b.txt", schedule(end2=(30, 30, 30, 30, 30), end1=(100, 100, 100, 100))),
                          SUPPLY, 0, PERIOD)
    assert end2_longer.sequence == pytest.approx(250 * NS, abs=0.05 * NS)
    assert end1_longer.sequence == pytest.approx(400 * NS, abs=0.05 * NS)


def test_crossing_at_half_the_supply(tmp_path):
    print("gaps: slow edges on a 3.6 V supply, crossing taken at 1.8 V")
    times = schedule(end2=(20, 30, 40, 50, 60), end1=(25, 35, 45, 55))
    grid, levels = waveforms(times, supply=3.6, ramp=40 * NS)
    np.savetxt(tmp_path / "w.txt", np.column_stack([c for line in LINES for c in (grid, levels[line])]))
    result = measure(tmp_path / "w.txt", 3.6, 0, PERIOD)
    assert result.smallest == pytest.approx(20 * NS, abs=0.05 * NS)
    assert result.sequence == pytest.approx(200 * NS, abs=0.05 * NS)


def test_single_time_column(tmp_path):
    print("gaps: one time column, as with wr_singlescale")
    result = measure(write(tmp_path / "w.txt", schedule(end2=(22, 30, 30, 30, 30)), single=True), SUPPLY, 0, PERIOD)
    assert result.smallest == pytest.approx(22 * NS, abs=0.05 * NS)


def test_vector_names(tmp_path):
    print("gaps: wr_vecnames titles in the right order, both layouts")
    for single in (False, True):
        path = write(tmp_path / f"w{single}.txt", schedule(end2=(23, 30, 30, 30, 30)), single=single, names=LINES)
        assert measure(path, SUPPLY, 0, PERIOD).smallest == pytest.approx(23 * NS, abs=0.05 * NS)


def test_vector_names_out_of_order_fail(tmp_path):
    print("gaps: titles that name PH2D where PH2 is expected must fail")
    names = ("PH1", "PH1D", "PH2D", "PH2", "STROBE", "SWAP")
    with pytest.raises(GapError, match="stands where PH2 is expected"):
        measure(write(tmp_path / "w.txt", schedule(), names=names), SUPPLY, 0, PERIOD)


def test_window_selects_one_period(tmp_path):
    print("gaps: a window that holds one period of two")
    grid, levels = waveforms(schedule())
    second, _ = waveforms(schedule(end2=(24, 30, 30, 30, 30)))
    time = np.concatenate([grid, second[1:] + PERIOD])
    columns = []
    for line in LINES:
        _, again = waveforms(schedule(end2=(24, 30, 30, 30, 30)))
        columns += [time, np.concatenate([levels[line], again[line][1:]])]
    np.savetxt(tmp_path / "w.txt", np.column_stack(columns))
    assert measure(tmp_path / "w.txt", SUPPLY, 0, PERIOD).smallest == pytest.approx(30 * NS, abs=0.05 * NS)
    assert measure(tmp_path / "w.txt", SUPPLY, PERIOD, 2 * PERIOD).smallest == pytest.approx(24 * NS, abs=0.05 * NS)


def test_swapped_edges_fail(tmp_path):
    print("gaps: STROBE rising before PH2 falls must fail")
    times = schedule()
    times["STROBE rises"], times["PH2 falls"] = times["PH2 falls"], times["STROBE rises"]
    with pytest.raises(GapError, match="before"):
        measure(write(tmp_path / "w.txt", times), SUPPLY, 0, PERIOD)


def test_swap_gaps(tmp_path):
    print("gaps: SWAP's own gaps at the end of both phases")
    times = schedule(end2=(30, 30, 30, 7, 12), end1=(30, 30, 9, 14))
    result = measure(write(tmp_path / "w.txt", times), SUPPLY, 0, PERIOD)
    assert result.smallest == pytest.approx(7 * NS, abs=0.05 * NS)
    assert result.gaps["PH1 rises, SWAP falls"] == pytest.approx(7 * NS, abs=0.05 * NS)
    assert result.gaps["SWAP falls, PH1D rises"] == pytest.approx(12 * NS, abs=0.05 * NS)
    assert result.gaps["PH2 rises, SWAP rises"] == pytest.approx(9 * NS, abs=0.05 * NS)
    assert result.gaps["SWAP rises, PH2D rises"] == pytest.approx(14 * NS, abs=0.05 * NS)


@pytest.mark.parametrize("edge, anchor, shift, message", [
    ("SWAP falls", "PH2D falls", 5, "SWAP falls before PH1 rises"),
    ("SWAP falls", "PH1D rises", 10, "PH1D rises before SWAP falls"),
    ("SWAP rises", "PH1D falls", 5, "SWAP rises before PH2 rises"),
    ("SWAP rises", "PH2D rises", 10, "PH2D rises before SWAP rises"),
])
def test_swap_out_of_place_fails(tmp_path, edge, anchor, shift, message):
    print(f"gaps: {edge} {shift} ns after {anchor} must fail")
    times = schedule()
    times[edge] = times[anchor] + shift
    with pytest.raises(GapError, match=message):
        measure(write(tmp_path / "w.txt", times), SUPPLY, 0, PERIOD)


def test_swap_inverted_fails(tmp_path):
    print("gaps: SWAP rising at the end of phase 2 and falling at the end of phase 1 must fail")
    times = schedule()
    times["SWAP rises"], times["SWAP falls"] = times.pop("SWAP falls"), times.pop("SWAP rises")
    start = dict(START_LEVELS, SWAP=0.0)
    with pytest.raises(GapError, match="before SWAP falls"):
        measure(write(tmp_path / "w.txt", times, start=start), SUPPLY, 0, PERIOD)


def test_swapped_columns_fail(tmp_path):
    print("gaps: PH1 and PH2 columns swapped must fail")
    order = ("PH2", "PH1D", "PH1", "PH2D", "STROBE", "SWAP")
    with pytest.raises(GapError):
        measure(write(tmp_path / "w.txt", schedule(), order=order), SUPPLY, 0, PERIOD)


@pytest.mark.parametrize("line, message", [("PH1D", "PH1D never rise"), ("SWAP", "SWAP never fall")])
def test_missing_edge_fails(tmp_path, line, message):
    print(f"gaps: {line} held through the period must fail")
    times = schedule()
    del times[f"{line} rises"]
    del times[f"{line} falls"]
    with pytest.raises(GapError, match=message):
        measure(write(tmp_path / "w.txt", times), SUPPLY, 0, PERIOD)


def test_glitch_fails(tmp_path):
    print("gaps: a second PH2 pulse in the period must fail")
    grid, levels = waveforms(schedule())
    fine = np.union1d(grid, [1.0e-6, 1.002e-6, 1.05e-6, 1.052e-6])
    levels = {line: np.interp(fine, grid, level) for line, level in levels.items()}
    levels["PH2"][(fine > 1.001e-6) & (fine < 1.051e-6)] = SUPPLY
    grid = fine
    np.savetxt(tmp_path / "w.txt", np.column_stack([c for line in LINES for c in (grid, levels[line])]))
    with pytest.raises(GapError, match="2 times"):
        measure(tmp_path / "w.txt", SUPPLY, 0, PERIOD)


def test_cut_sequence_fails(tmp_path):
    print("gaps: a window that cuts the phase 2 sequence must fail")
    with pytest.raises(GapError, match="never"):
        measure(write(tmp_path / "w.txt", schedule()), SUPPLY, 50 * NS, PERIOD)


def test_missing_file_fails(tmp_path):
    print("gaps: no file")
    with pytest.raises(GapError, match="no waveform file"):
        measure(tmp_path / "absent.txt", SUPPLY, 0, PERIOD)


def test_missing_column_fails(tmp_path):
    print("gaps: five lines instead of six, as written before SWAP joined")
    grid, levels = waveforms(schedule())
    np.savetxt(tmp_path / "w.txt", np.column_stack([c for line in LINES[:5] for c in (grid, levels[line])]))
    with pytest.raises(GapError, match="columns"):
        measure(tmp_path / "w.txt", SUPPLY, 0, PERIOD)


def test_repeated_time_stamp(tmp_path):
    print("gaps: one time stamp written twice, as ngspice does at some breakpoints")
    grid, levels = waveforms(schedule(end2=(25, 30, 30, 30, 30)))
    columns = [c for line in LINES for c in (grid, levels[line])]
    data = np.column_stack(columns)
    data = np.insert(data, 10, data[10], axis=0)
    np.savetxt(tmp_path / "w.txt", data)
    result = measure(tmp_path / "w.txt", SUPPLY, 0, PERIOD)
    assert result.smallest == pytest.approx(25 * NS, abs=0.05 * NS)


def test_time_backwards_fails(tmp_path):
    print("gaps: time that runs backwards")
    grid, levels = waveforms(schedule())
    columns = [c for line in LINES for c in (grid, levels[line])]
    data = np.column_stack(columns)
    data[[10, 11]] = data[[11, 10]]
    np.savetxt(tmp_path / "w.txt", data)
    with pytest.raises(GapError, match="backwards"):
        measure(tmp_path / "w.txt", SUPPLY, 0, PERIOD)


def test_garbled_file_fails(tmp_path):
    print("gaps: garbled, empty and misaligned files")
    (tmp_path / "text.txt").write_text("time PH1 PH1D\n0 zero one\n")
    (tmp_path / "empty.txt").write_text("")
    grid, levels = waveforms(schedule())
    columns = [c for line in LINES for c in (grid, levels[line])]
    columns[2] = columns[2] * 1.5
    np.savetxt(tmp_path / "shifted.txt", np.column_stack(columns))
    for name in ("text.txt", "empty.txt", "shifted.txt"):
        with pytest.raises(GapError):
            measure(tmp_path / name, SUPPLY, 0, PERIOD)


def test_bad_arguments_fail(tmp_path):
    print("gaps: zero supply, empty window, window outside the waveform")
    path = write(tmp_path / "w.txt", schedule())
    with pytest.raises(GapError, match="supply"):
        measure(path, 0.0, 0, PERIOD)
    with pytest.raises(GapError, match="empty"):
        measure(path, SUPPLY, PERIOD, 0)
    with pytest.raises(GapError, match="outside"):
        measure(path, SUPPLY, 0, 2 * PERIOD)
