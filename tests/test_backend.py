"""Back end against the modulator model and garbled records."""

import numpy as np
import pytest

from ardenz import backend, modulator
from ardenz.decisions import Record, RecordError, load, parse

CASES = __import__("pathlib").Path(__file__).parent / "cases"


@pytest.mark.parametrize("residue", np.linspace(0.2, 1.8, 33))
def test_fine_residue_recovered(residue):
    record = Record((1, 0, 0, 0, 0), 1, tuple(modulator.fine_loop(residue)))
    assert backend.fine_fraction(record) == pytest.approx(residue, abs=1.1e-3)


@pytest.mark.parametrize("x", [8.9, 10.37, 12.5, 15.02, 18.8, 21.61, 23.5, 30.2])
def test_whole_conversion(x):
    record = modulator.convert(x)
    assert backend.ratio(record) == pytest.approx(x, abs=1.1e-3)


@pytest.mark.parametrize("x,offset", [(18.52, 0.3), (18.52, -0.3), (18.48, 0.3), (18.48, -0.3), (17.98, 0.45)])
def test_coarse_errors_absorbed(x, offset):
    record = modulator.convert(x, coarse_offset=offset)
    assert 0.2 <= x - backend.low_code(record) <= 1.8
    assert backend.ratio(record) == pytest.approx(x, abs=1.1e-3)


def test_weight_of_reset_period():
    # a constant residue of one gives alternating decisions; the first decision weighs most
    ones = Record((1, 0, 0, 0, 0), 1, (1,) + (0,) * 128)
    assert backend.fine_fraction(ones) == pytest.approx(2 * 128 / 8385)
    last = Record((1, 0, 0, 0, 0), 1, (0,) * 127 + (1, 0))
    assert backend.fine_fraction(last) == pytest.approx(2 / 8385)
    ignored = Record((1, 0, 0, 0, 0), 1, (0,) * 128 + (1,))
    assert backend.fine_fraction(ignored) == 0


def test_guard_picks_low_code():
    fine = (0,) * 129
    assert backend.low_code(Record((1, 0, 0, 1, 0), 1, fine)) == 18
    assert backend.low_code(Record((1, 0, 0, 1, 0), 0, fine)) == 17
    assert backend.low_code(Record((0, 0, 0, 0, 0), 0, fine)) == 0


def test_coarse_msb_first():
    fine = (0,) * 129
    assert backend.coarse_code(Record((1, 0, 0, 0, 0), 1, fine)) == 16
    assert backend.coarse_code(Record((0, 0, 0, 0, 1), 1, fine)) == 1


def test_mu_and_two_point_trim():
    alpha = backend.ALPHA
    assert backend.mu(alpha) == pytest.approx(0.5)
    mu0, mu100 = 0.30, 0.42
    gain, offset = backend.two_point_trim(mu0, mu100)
    assert backend.temperature(mu0, gain, offset) == pytest.approx(0.0)
    assert backend.temperature(mu100, gain, offset) == pytest.approx(100.0)
    assert backend.temperature(0.36, gain, offset) == pytest.approx(50.0)
    # the same points given in the other order give the same line
    gain2, offset2 = backend.two_point_trim(mu100, mu0, 100.0, 0.0)
    assert (gain2, offset2) == pytest.approx((gain, offset))


def test_mu_rejects_nonpositive():
    with pytest.raises(ValueError):
        backend.mu(0.0)


def test_record_round_trip():
    record = modulator.convert(14.21)
    assert parse(record.text()) == record
    assert backend.ratio(load(CASES / "x14p21.txt")) == pytest.approx(14.21, abs=1.1e-3)


@pytest.mark.parametrize("name,message", [
    ("empty.txt", "empty"),
    ("short_fine.txt", "fine record has 128 decisions"),
    ("bad_value.txt", "neither 0 nor 1"),
    ("no_coarse.txt", "no coarse field"),
    ("short_coarse.txt", "coarse code has 4 decisions"),
    ("two_guards.txt", "guard field has 2 decisions"),
])
def test_garbled_records_fail(name, message):
    with pytest.raises(RecordError, match=message):
        load(CASES / name)


def test_stream_length_checked():
    with pytest.raises(RecordError, match="read 134 decisions"):
        Record.from_stream([0] * 134)
