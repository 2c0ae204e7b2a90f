"""Wakeup bench: its two decks, and the datasheet's reading of its logs."""

from pathlib import Path

import pytest

from ardenz import datasheet, wakeup_bench

# Command logs of the bench's runs by hand with signoff sim: slow, -40 C on the
# circuit before the phase latches cleared on PRE, every other run after
CASES = Path(__file__).parent / "cases" / "wakeup"


def test_decks_write_the_code_latches_at_the_named_level():
    ones = wakeup_bench.deck(Path("header.spice"), Path("cells.spice"), True)
    zeros = wakeup_bench.deck(Path("header.spice"), Path("cells.spice"), False)
    assert "vcode code_in 0 pwl(0 {vdd_logic} " in ones
    assert "vcode code_in 0 pwl(0 0 " in zeros
    # every code input follows the run's level, and the count covers every code latch
    for deck in (ones, zeros):
        for name in wakeup_bench.CODE_INPUTS:
            assert f"{name} code_in vddd 0 sg13g2_buf_1" in deck
        for node in wakeup_bench.CODE_LATCHES:
            assert f"(v(xdut.{node})[k] gt 0.5 * v(vdda)[k])" in deck
    # the write happens with PRE low and ends before PRE rises and before EN
    assert wakeup_bench.PRE_LOW < wakeup_bench.WRITE
    assert wakeup_bench.WRITE + wakeup_bench.WRITE_WIDTH < wakeup_bench.WRITTEN < wakeup_bench.PRE_HIGH
    assert wakeup_bench.PRE_HIGH < wakeup_bench.IDLE < wakeup_bench.ENABLE


def test_datasheet_takes_the_worst_of_every_run():
    worst = datasheet.wakeup_figures(CASES)
    assert worst["bias_settle_us"] == pytest.approx(3.99153)
    assert worst["vbe_settle_us"] == pytest.approx(25.5367)
    assert worst["latches_high_ones"] == 7


def test_datasheet_fails_on_a_missing_run(tmp_path):
    for corner in ("typical", "slow"):
        for temp in ("-40", "125"):
            folder = tmp_path / "wakeup" / f"{corner}_temp_{temp}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text((CASES / "wakeup" / f"{corner}_temp_{temp}" / "command.log").read_text())
    with pytest.raises(datasheet.DatasheetError):
        datasheet.wakeup_figures(tmp_path)
