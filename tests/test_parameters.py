"""Model parameter fits and readers."""

import pytest

from ardenz import corners, parameters
from ardenz.spice import SimulationError, values

PATTERN = [0, 1, 0, 0, 1, 1, 0, 1, 0]


def first_integrator(drift, step, leak, pattern=PATTERN, start=0.02):
    """y1 at the end of each cycle of an ideal leaky integrator."""
    y1 = [start]
    for decision in pattern[1:]:
        y1.append((1 - leak) * y1[-1] + drift - step * decision)
    return y1


def test_fit_first_recovers_drift_step_and_leak():
    print("fitting a leaky integrator with a known answer")
    y1 = first_integrator(0.0235, 0.0841, 0.0074)
    drift, step, leak = parameters.fit_first(y1, PATTERN)
    assert drift == pytest.approx(0.0235, rel=1e-9)
    assert step == pytest.approx(0.0841, rel=1e-9)
    assert leak == pytest.approx(0.0074, rel=1e-6)


def test_fit_first_keeps_drift_and_leak_apart():
    print("fitting two integrators that differ only in leak")
    _, _, small = parameters.fit_first(first_integrator(0.02, 0.08, 0.002), PATTERN)
    _, _, large = parameters.fit_first(first_integrator(0.02, 0.08, 0.02), PATTERN)
    assert small == pytest.approx(0.002, rel=1e-6)
    assert large == pytest.approx(0.02, rel=1e-6)


def test_fit_first_rejects_a_pattern_without_both_decisions():
    y1 = first_integrator(0.02, 0.08, 0.0, pattern=[0] * 8)
    with pytest.raises(SimulationError):
        parameters.fit_first(y1, [0] * 8)


def test_fit_first_rejects_short_or_unequal_records():
    with pytest.raises(SimulationError):
        parameters.fit_first([0.0, 0.01, 0.02], [0, 1, 0])
    with pytest.raises(SimulationError):
        parameters.fit_first(first_integrator(0.02, 0.08, 0.0), PATTERN[:-1])


def test_fit_first_rejects_feedback_of_the_wrong_sign():
    y1 = first_integrator(0.02, -0.08, 0.0)
    with pytest.raises(SimulationError):
        parameters.fit_first(y1, PATTERN)


def test_fit_second_recovers_a2_and_offset():
    print("fitting integrator 2 with a2 = 0.45 and a 2 mV offset")
    y1 = [0.03, -0.01, 0.02, -0.04, 0.01, 0.0]
    y2 = [0.0]
    for value in y1[:-1]:
        y2.append(y2[-1] + 0.45 * (value - 0.002))
    a2, offset = parameters.fit_second(y1, y2)
    assert a2 == pytest.approx(0.45, rel=1e-9)
    assert offset == pytest.approx(0.002, rel=1e-6)


def test_fit_second_rejects_a_constant_input():
    with pytest.raises(SimulationError):
        parameters.fit_second([0.01] * 5, [0.0, 0.005, 0.01, 0.015, 0.02])


def test_split_drift_gives_gain_and_zero_drift_input():
    print("splitting a drift whose balance lies 0.3 mV above the core's VBEL")
    vbel, vbeh, code, gain, offset = 0.6655, 0.7083, 15, 0.98, 3e-4
    dvbe = vbeh - vbel
    drift = gain * (vbel - code * dvbe - offset)
    step = gain * 2 * 1.001 * dvbe
    step_gain, offset_v = parameters.split_drift(drift, step, code, vbel, vbeh, 1.001)
    assert step_gain == pytest.approx(gain, rel=1e-12)
    assert offset_v == pytest.approx(offset, rel=1e-9)

    # The balance X lies offset_v / dVbe below the core's X
    balance = code + 2 * drift / step * 1.001
    assert balance - vbel / dvbe == pytest.approx(-offset / dvbe, rel=1e-9)


def test_split_drift_rejects_a_reversed_core():
    with pytest.raises(SimulationError):
        parameters.split_drift(0.02, 0.08, 15, 0.70, 0.66, 1.0)


def test_dac_ratios_from_charges():
    print("DAC ratios from the charges of one step")
    unit = 150e-15
    step = parameters.DAC_STEP
    charges = {name: 2 * units * unit * step for name, units in parameters.DAC_GROUPS}
    charges["g8"] *= 1.002
    charges["guard"] *= 0.99
    result = parameters.dac_ratios(charges)
    assert result["unit_f"] == pytest.approx(unit, rel=1e-12)
    assert result["group_ratio"] == pytest.approx([1.0, 1.0, 1.0, 1.002, 1.0], rel=1e-12)
    assert result["feedback_ratio"] == pytest.approx(1.0, rel=1e-12)
    assert result["guard_ratio"] == pytest.approx(0.99, rel=1e-12)


def test_dac_ratios_reject_a_missing_group_or_dead_unit():
    charges = {name: 2 * units * 150e-15 * parameters.DAC_STEP for name, units in parameters.DAC_GROUPS}
    missing = dict(charges)
    del missing["g16"]
    with pytest.raises(SimulationError):
        parameters.dac_ratios(missing)
    with pytest.raises(SimulationError):
        parameters.dac_ratios(dict(charges, vbe=0.0))


def test_decisions_read_levels_and_reject_a_middle_one():
    assert parameters.decisions([3.3, 0.0, 3.29, 0.01], 3.3) == [1, 0, 1, 0]
    with pytest.raises(SimulationError):
        parameters.decisions([3.3, 1.6], 3.3)


def test_low_code_follows_the_guard_step():
    assert parameters.low_code(15.566) == 15
    assert parameters.low_code(9.482) == 8
    assert parameters.low_code(22.836) == 22


def test_core_temps_insert_the_corner_temperature():
    assert parameters.core_temps([-40, 0, 40], 27) == [-40.0, 0.0, 27.0, 40.0]
    assert parameters.core_temps([-40, 0, 40], 0) == [-40.0, 0.0, 40.0]


def test_corner_settings_from_a_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    header = tmp_path / "header.spice"
    header.write_text(corners.header("slow", mismatch=True, seed=7))
    settings = parameters.corner_settings(header)
    assert settings == dict(name="slow", process="ss", vdd=2.7, temp_c=-40.0, seed=7)


def test_corner_settings_reject_a_header_without_temperature(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    header = tmp_path / "header.spice"
    text = corners.header("fast")
    header.write_text("\n".join(line for line in text.splitlines() if not line.startswith(".temp")))
    with pytest.raises(SimulationError):
        parameters.corner_settings(header)


def test_corner_settings_from_sign_off(monkeypatch, tmp_path):
    for name, value in dict(CORNER="typical", PROCESS="tt", VDD="3.3", TEMP="27", SEED="14").items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    settings = parameters.corner_settings(tmp_path / "absent.spice")
    assert settings == dict(name="typical", process="tt", vdd=3.3, temp_c=27.0, seed=14)


def test_loop_figures_missing_or_garbled_fail():
    names = parameters.loop_names(cycles=2)
    log = "\n".join(f"{name} = {0.01 * i:e}" for i, name in enumerate(names))
    assert len(values(log, names)) == len(names)
    with pytest.raises(SimulationError):
        values(log.replace(f"{names[-1]} =", "other ="), names)
    with pytest.raises(SimulationError):
        values(log.replace(f"{names[0]} = 0.000000e+00", f"{names[0]} = nonsense"), names)


def test_edges_toggle_at_the_given_times():
    line = parameters.edges([1e-6, 2e-6], "{vdd}", False)
    assert line == "pwl(0 0 1e-06 0 1.003e-06 {vdd} 2e-06 {vdd} 2.003e-06 0)"


def test_loop_deck_sets_the_code_msb_first(tmp_path):
    print("code 22 on the DAC lines of the loop deck")
    deck = parameters.loop_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 22, cycles=2)
    for bit, level in zip((4, 3, 2, 1, 0), (1, 0, 1, 1, 0)):
        assert f"vc{bit} c{bit}_q 0 {'{vdd}' if level else 0}" in deck
        assert f"vc{bit}b c{bit}_qb 0 {0 if level else '{vdd}'}" in deck
    assert "meas tran y1_2 find" in deck and "meas tran y1_3 find" not in deck
