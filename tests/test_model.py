"""Real-number model runner on known answers and garbled parameters."""

import copy

import numpy as np
import pytest

from ardenz import backend, model, model_bench, modulator

DVBE = 0.05
RATIOS = [9.43, 15.57, 22.81, 12.06]


def core(ratios=RATIOS, dvbe=DVBE, mismatch=0.0):
    """A core table whose pair gives X = ratios; QA sits mismatch volts above QB at both currents."""
    temps = [float(10 * i) for i in range(len(ratios))]
    low = [x * dvbe for x in ratios]
    high = [(x + 1) * dvbe for x in ratios]
    return {"core": {"temp_c": temps,
                     "vbe_a_low_v": [v + mismatch / 2 for v in low],
                     "vbe_a_high_v": [v + mismatch / 2 for v in high],
                     "vbe_b_low_v": [v - mismatch / 2 for v in low],
                     "vbe_b_high_v": [v - mismatch / 2 for v in high]}}


def model_x(parameters, folder):
    rows, assumptions = model.ratios(parameters, folder)
    return np.array([row[2] for row in rows]), assumptions


def test_ideal_model_reads_x(tmp_path):
    print("ideal model on four matched core points")
    x, assumptions = model_x(core(), tmp_path)
    assert x == pytest.approx(RATIOS, abs=1.1e-3)
    assert any("Gain1" in line for line in assumptions)


def test_ideal_model_matches_modulator(tmp_path):
    records, _ = model.run(core(), tmp_path)
    for (point, record), x in zip(records, RATIOS):
        assert record == modulator.convert(x)


def test_model_integrates_the_swapped_pair(tmp_path):
    print("QA 12 mV above QB at I, and its dVbe 3 mV larger")
    parameters = {"core": {"temp_c": [0.0], "vbe_a_low_v": [0.672], "vbe_a_high_v": [0.7170],
                           "vbe_b_low_v": [0.660], "vbe_b_high_v": [0.7020]}}
    expected = (0.672 + 0.660) / ((0.7170 - 0.672) + (0.7020 - 0.660))
    state_a = 0.672 / (0.7020 - 0.672)
    state_b = 0.660 / (0.7170 - 0.660)
    rows, _ = model.ratios(parameters, tmp_path)
    assert rows[0][1] == pytest.approx(expected, rel=1e-12)
    assert rows[0][2] == pytest.approx(expected, abs=1.1e-3)
    assert abs(rows[0][2] - state_a) > 1.0 and abs(rows[0][2] - state_b) > 1.0


def test_mismatched_pair_keeps_x(tmp_path):
    print("a saturation-current mismatch shifts both VBE alike and leaves X")
    x, _ = model_x(core(mismatch=8e-3), tmp_path)
    assert x == pytest.approx(RATIOS, abs=1.1e-3)


@pytest.mark.parametrize("offset", [0.5e-3, -0.5e-3])
def test_offset_moves_x(tmp_path, offset):
    parameters = core()
    parameters["integrator1"] = {"offset_v": offset}
    x, assumptions = model_x(parameters, tmp_path)
    # offset_v is referred to the input of both halves, whose dVbe sum is 2 * DVBE
    assert x - np.array(RATIOS) == pytest.approx([-offset / (2 * DVBE)] * len(RATIOS), abs=1.5e-3)
    assert not any("Offset1" in line for line in assumptions)


def test_feedback_ratio_scales_residue(tmp_path):
    parameters = core()
    parameters["dac"] = {"feedback_ratio": 1.05}
    x, _ = model_x(parameters, tmp_path)
    records, _ = model.run(parameters, tmp_path)
    low = np.array([backend.low_code(record) for _, record in records])
    expected = low + (np.array(RATIOS) - low) / 1.05
    assert x == pytest.approx(expected, abs=1.5e-3)


def test_dead_unit_group_reads_one_high_on_odd_codes(tmp_path):
    # X 15.3 settles on k_lo 15, whose missing unit leaves one dVbe in the loop; 16.3 on k_lo 16
    parameters = core(ratios=[15.3, 16.3])
    parameters["dac"] = {"group_ratio": [0.0, 1.0, 1.0, 1.0, 1.0]}
    x, _ = model_x(parameters, tmp_path)
    assert x == pytest.approx([16.3, 16.3], abs=1.5e-3)


def test_core_beyond_the_sar_overloads_the_fine_loop(tmp_path):
    print("a core at X = 33.4 and one at 40: code 31 and every fine decision 1")
    parameters = core(ratios=[33.4, 40.0], dvbe=0.02)
    parameters["integrator1"] = {"swing_v": 0.4}
    parameters["integrator2"] = {"swing_v": 0.3}
    records, _ = model.run(parameters, tmp_path)
    for _, record in records:
        assert backend.low_code(record) == 31 and all(record.fine)
    x, _ = model_x(parameters, tmp_path)
    assert x == pytest.approx([31 + 2 * 8256 / 8385] * 2, abs=1e-9)


def test_core_table_subset(tmp_path):
    rows, _ = model.ratios(core(), tmp_path, temps=[10.0])
    assert len(rows) == 1 and rows[0][2] == pytest.approx(RATIOS[1], abs=1.1e-3)
    with pytest.raises(model.ModelError):
        model.ratios(core(), tmp_path, temps=[15.0])


@pytest.mark.parametrize("section,key,value", [
    ("dac", "group_ratio", [1.0, 1.0, 1.0, 1.0]),
    ("dac", "group_ratio", [1.0, 1.0, "x", 1.0, 1.0]),
    ("dac", "group_ratio", [1.0, -0.2, 1.0, 1.0, 1.0]),
    ("dac", "guard_ratio", 2.5),
    ("integrator1", "gain", "high"),
    ("integrator1", "leak", 0.9),
    ("integrator1", "offset_v", float("nan")),
    ("integrator1", "step_gain", 1.0),
    ("integrator2", "a2", 5.0),
    ("extra", "unknown_term", "1.0"),
])
def test_garbled_parameters_fail(tmp_path, section, key, value):
    parameters = core()
    parameters[section] = {key: value}
    with pytest.raises(model.ModelError):
        model.ratios(parameters, tmp_path)


def test_unknown_extra_named(tmp_path):
    parameters = core()
    parameters["extra"] = {"unknown_term": 1e-3}
    _, assumptions = model_x(parameters, tmp_path)
    assert any("extra.unknown_term" in line for line in assumptions)


@pytest.mark.parametrize("change", ["missing", "column", "short", "swapped", "text"])
def test_garbled_core_fails(tmp_path, change):
    parameters = copy.deepcopy(core())
    table = parameters["core"]
    if change == "missing":
        del parameters["core"]
    elif change == "column":
        del table["vbe_b_high_v"]
    elif change == "short":
        table["vbe_a_high_v"].pop()
    elif change == "swapped":
        table["vbe_b_low_v"], table["vbe_b_high_v"] = table["vbe_b_high_v"], table["vbe_b_low_v"]
    else:
        table["vbe_a_low_v"][1] = "0.66"
    with pytest.raises(model.ModelError):
        model.ratios(parameters, tmp_path)


def test_worst_keeps_sign():
    assert model_bench.worst([0.5, -1.5, 1.0]) == -1.5
    assert model_bench.worst([-0.5, 1.5, -1.0]) == 1.5


def test_trims_hit_their_points():
    temps = np.arange(-40.0, 130.0, 5.0)
    kelvin = temps + 273.15
    x = 0.66 * 300 / kelvin / 0.0416 * 0.8 + 4.0
    two_point, one_point, gain = model_bench.trimmed(temps, x)
    assert two_point[temps == 0.0] == pytest.approx(0.0)
    assert two_point[temps == 100.0] == pytest.approx(100.0)
    assert one_point[temps == 25.0] == pytest.approx(25.0)
    assert gain > 0


def test_alpha_scan_rejects_empty_sweep(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("temp_c,x_core,x_model\n")
    with pytest.raises(model.ModelError):
        model_bench.alpha_scan([path])
