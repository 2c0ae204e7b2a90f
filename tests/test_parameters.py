"""Model parameter fits and readers."""

import pytest

from ardenz import corners, modulator, parameters
from ardenz.spice import SimulationError, values

PATTERN = [0, 1, 0, 0, 1, 1, 0, 1, 0]
DAC = dict(group_ratio=[1.01, 0.998, 1.0, 1.002, 0.9995], feedback_ratio=1.003, guard_ratio=0.99)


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


def test_fit_first_rejects_short_unequal_or_garbled_records():
    with pytest.raises(SimulationError):
        parameters.fit_first([0.0, 0.01, 0.02], [0, 1, 0])
    with pytest.raises(SimulationError):
        parameters.fit_first(first_integrator(0.02, 0.08, 0.0), PATTERN[:-1])
    garbled = first_integrator(0.02, 0.08, 0.0)
    garbled[3] = float("nan")
    with pytest.raises(SimulationError):
        parameters.fit_first(garbled, PATTERN)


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
    print("splitting a drift whose balance lies 0.6 mV above the core's VBE sum")
    vbe_sum, dvbe_sum, units, gain, offset = 1.3310, 0.0856, 15.02, 0.49, 6e-4
    drift = gain * (vbe_sum - units * dvbe_sum - offset)
    step = gain * 2 * 1.003 * dvbe_sum
    step_gain, offset_v = parameters.split_drift(drift, step, units, vbe_sum, dvbe_sum, 1.003)
    assert step_gain == pytest.approx(gain, rel=1e-12)
    assert offset_v == pytest.approx(offset, rel=1e-9)

    # The balance X lies offset_v / (dVbe_A + dVbe_B) below the core's X
    balance = units + 2 * 1.003 * drift / step
    assert balance - vbe_sum / dvbe_sum == pytest.approx(-offset / dvbe_sum, rel=1e-9)


def test_split_drift_rejects_a_reversed_core():
    with pytest.raises(SimulationError):
        parameters.split_drift(0.02, 0.08, 15, 1.33, -0.08, 1.0)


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


def test_dac_units_weigh_each_bit_with_its_own_group():
    print("code 21 and the guard at unequal group ratios")
    expected = 16 * 0.9995 + 4 * 1.0 + 1 * 1.01 + 0.5 * 0.99
    assert parameters.dac_units(21, 1, DAC) == pytest.approx(expected, rel=1e-12)
    assert parameters.dac_units(10, 0, DAC) == pytest.approx(8 * 1.002 + 2 * 0.998, rel=1e-12)


def test_low_code_follows_the_guard_step():
    assert parameters.low_code(15.566) == 15
    assert parameters.low_code(9.482) == 8
    assert parameters.low_code(22.836) == 22
    assert parameters.low_code(33.4) == 31


@pytest.mark.parametrize("x", [9.48, 12.45, 15.566, 18.95, 22.836, 28.5, 30.2])
def test_loop_setting_holds_the_macro_code_and_both_decisions(x):
    code, guard, feedback = parameters.loop_setting(x)
    assert (code, guard) == (parameters.low_code(x), 0)
    assert len(feedback) == parameters.LOOP_RESETS + parameters.LOOP_CYCLES and feedback[0] == 0
    # the fit reads from the second fine cycle, and must see both decisions
    window = feedback[parameters.LOOP_RESETS + 1:]
    assert 0 in window and 1 in window
    assert feedback[1:] == modulator.fine_loop(x - code, parameters.LOOP_CYCLES)[:parameters.LOOP_CYCLES]


@pytest.mark.parametrize("x", [32.9, 33.4, 34.5])
def test_loop_setting_reaches_a_core_beyond_the_sar(x):
    print(f"a core at X = {x}, beyond code 31")
    code, guard, feedback = parameters.loop_setting(x)
    assert (code, guard) == (31, 1)
    window = feedback[parameters.LOOP_RESETS + 1:]
    assert 0 in window and 1 in window


def test_die_places_every_block_up_to_the_last_one_used():
    lines = parameters.die(dict(dacp=" ".join(["n"] * 25))).splitlines()
    assert [line.split()[0] for line in lines] == ["xbias", "xcore", "xcmp", "xdacp"]
    assert lines[0] == "xbias vdda 0 vdda vbp vbpc vbn vbnc vcm bias"
    assert lines[2] == "xcmp " + " ".join(["0"] * 13) + " comparator"
    assert lines[3].endswith(" dachalf")


def test_die_rejects_a_wrong_pin_count_or_block():
    with pytest.raises(ValueError):
        parameters.die(dict(core="vdda 0 vdda vbp vbpc vbel vbeh vdum"))
    with pytest.raises(ValueError):
        parameters.die(dict(levelup="a b c d e f"))


def test_pair_maps_both_states_onto_the_transistors():
    print("state A: QA on VBEL, QB on VBEH; state B the other way round")
    point = parameters.pair(0.661, 0.7035, 0.659, 0.7041)
    assert point == dict(vbe_a_low_v=0.661, vbe_a_high_v=0.7041, vbe_b_low_v=0.659, vbe_b_high_v=0.7035)


def test_core_sums_at_one_temperature():
    table = dict(temp_c=[-40.0, 27.0], vbe_a_low_v=[0.8, 0.661], vbe_a_high_v=[0.83, 0.7041],
                 vbe_b_low_v=[0.79, 0.659], vbe_b_high_v=[0.82, 0.7035])
    low, delta = parameters.core_sums(table, 27.0)
    assert low == pytest.approx(1.320, rel=1e-12)
    assert delta == pytest.approx(0.0876, rel=1e-9)


def test_core_deck_alters_swap_between_the_states(tmp_path):
    deck = parameters.core_deck(tmp_path / "h.spice", tmp_path / "n.spice", [-40.0, -35.0, -30.0], 2.7)
    control = deck[deck.index(".control"):]
    first, second = control.split("alter vswap = 2.7")
    assert "op" in first.split() and "dc temp -40 -30 5" in first and "core_a_vbel_$&point" in first
    assert "op" in second.split() and "dc temp -40 -30 5" in second and "core_b_vbeh_$&point" in second
    assert "alterparam" not in deck and "reltol=1e-6" in first


def test_core_deck_without_an_even_grid_names_each_point(tmp_path):
    deck = parameters.core_deck(tmp_path / "h.spice", tmp_path / "n.spice", [0.0, 100.0, 120.0], 3.3)
    assert "print core_b_vbel_2 core_b_vbeh_2" in deck and "dc temp 120 120 1" in deck


def synthetic_loop(code, guard, feedback, gain, offset, leak, a2, offset2, vbe_sum, dvbe_sum):
    """y1 and y2 of ideal integrators with the bench's forced feedback; period 0 is the reset period."""
    units = parameters.dac_units(code, guard, DAC)
    y1, y2 = [], []
    level1, level2 = 0.0, 0.0
    for n, decision in enumerate(feedback):
        selected = units + 2 * DAC["feedback_ratio"] * decision
        if n > parameters.LOOP_RESETS:
            level2 += a2 * (y1[-1] - offset2)
        level1 = (1 - leak) * level1 + gain * (vbe_sum - selected * dvbe_sum - offset)
        y1.append(level1)
        y2.append(level2)
    return dict(code=code, guard=guard, feedback=feedback, y1=y1, y2=y2)


def test_integrators_recover_a_known_loop():
    print("fine cycles of ideal integrators at code 15 with known gain, offset, leak and a2")
    vbe_sum, dvbe_sum = 1.3310, 0.0855
    x_op = vbe_sum / dvbe_sum
    code, guard, feedback = parameters.loop_setting(x_op)
    loop = synthetic_loop(code, guard, feedback, 0.492, 4.4e-4, 0.0013, 0.47, 1.5e-3, vbe_sum, dvbe_sum)
    otas = dict(ota1=dict(gain=3e4, swing_v=0.4), ota2=dict(gain=800.0, swing_v=0.3))
    first, second, extra = parameters.integrators(loop, otas, DAC, vbe_sum, dvbe_sum, x_op)
    assert first["step_gain"] == pytest.approx(0.492, rel=1e-9)
    assert first["offset_v"] == pytest.approx(4.4e-4, rel=1e-6)
    assert first["leak"] == pytest.approx(0.0013, rel=1e-6)
    assert second["a2"] == pytest.approx(0.47, rel=1e-9)
    assert second["offset_v"] == pytest.approx(1.5e-3, rel=1e-6)
    assert extra["x_shift"] == pytest.approx(-4.4e-4 / dvbe_sum, rel=1e-6)


def test_integrators_measure_a_core_beyond_the_sar():
    print("fine cycles of ideal integrators for a core at X = 33.4, which the loop cannot balance")
    dvbe_sum = 0.044
    vbe_sum = 33.4 * dvbe_sum
    code, guard, feedback = parameters.loop_setting(33.4)
    loop = synthetic_loop(code, guard, feedback, 0.49, -2e-4, 0.002, 0.5, 0.0, vbe_sum, dvbe_sum)
    otas = dict(ota1=dict(gain=3e4, swing_v=0.4), ota2=dict(gain=800.0, swing_v=0.3))
    first, _, extra = parameters.integrators(loop, otas, DAC, vbe_sum, dvbe_sum, 33.4)
    assert first["offset_v"] == pytest.approx(-2e-4, rel=1e-6)
    assert extra["x_balance"] == pytest.approx(33.4 + 2e-4 / dvbe_sum, rel=1e-9)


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
    names = parameters.loop_names(3)
    log = "\n".join(f"{name} = {0.01 * i:e}" for i, name in enumerate(names))
    assert len(values(log, names)) == len(names)
    with pytest.raises(SimulationError):
        values(log.replace(f"{names[-1]} =", "other ="), names)
    with pytest.raises(SimulationError):
        values(log.replace(f"{names[0]} = 0.000000e+00", f"{names[0]} = nonsense"), names)


def test_edges_toggle_at_the_given_times():
    line = parameters.edges([1e-6, 2e-6], "{vdd}", False)
    assert line == "pwl(0 0 1e-06 0 1.003e-06 {vdd} 2e-06 {vdd} 2.003e-06 0)"


def test_loop_deck_sets_the_code_msb_first_and_forces_the_feedback(tmp_path):
    print("code 22 and the guard on the DAC lines, feedback 0 1 1 0")
    deck = parameters.loop_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 22, 1, [0, 1, 1, 0])
    for bit, level in zip((4, 3, 2, 1, 0), (1, 0, 1, 1, 0)):
        assert f"vc{bit} c{bit}_q 0 {'{vdd}' if level else 0}" in deck
        assert f"vc{bit}b c{bit}_qb 0 {0 if level else '{vdd}'}" in deck
    assert "vguard guard_q 0 {vdd}" in deck
    assert "meas tran y1_3 find" in deck and "meas tran y1_4 find" not in deck

    # BSD rises in phase 1 of period 1 and falls in phase 1 of period 3
    first = parameters.PERIOD / 2 + parameters.FEEDBACK_DELAY
    rise, fall = first + parameters.PERIOD, first + 3 * parameters.PERIOD
    assert f"vbsd bsd_src 0 {parameters.edges([rise, fall], '{vdd}', False)}" in deck
    assert "cmp_bsd cmp_bsdb" in deck and " bsd bsdb ph1d ph2d dachalf" in deck
    order = [line.split()[0] for line in deck.splitlines() if line.startswith("x")]
    assert order == ["xbias", "xcore", "xcmp", "xdacp", "xdacn", "xint1", "xint2", "xphases"]
