"""Control logic word against the back end's decimation of the same records."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ardenz import backend, modulator
from ardenz.decisions import COARSE_STEPS, FINE_DECISIONS, Record, RecordError, load

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SOURCES = [ROOT / "rtl/ardenz_control.sv", ROOT / "tests/logic/word_tb.sv"]


def stream(record):
    bits = list(record.coarse) + [record.guard] + list(record.fine)
    if len(bits) != COARSE_STEPS + 1 + FINE_DECISIONS:
        raise RecordError(f"record streams {len(bits)} decisions")
    return "".join(map(str, bits))


def run_logic(records, folder):
    """k_lo and fine sum that the control puts out for each record, in order."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    binary = folder / "word_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "word_tb", *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    path = folder / "records.txt"
    path.write_text("".join(stream(record) + "\n" for record in records))
    result = subprocess.run(["vvp", "-n", str(binary), f"+records={path}"],
                            check=True, capture_output=True, text=True)

    # Parse the words and refuse a run that lost any
    words = []
    lines = result.stdout.splitlines()
    for line in lines:
        fields = line.split()
        if fields[:1] == ["word"]:
            index, k_lo, total = (int(field) for field in fields[1:])
            if index != len(words):
                raise RuntimeError(f"word {index} came out of order")
            words.append((k_lo, total))
    if f"records = {len(records)}" not in lines or "failures = 0" not in lines or len(words) != len(records):
        raise RuntimeError("the word testbench failed:\n" + result.stdout)
    return words


def hand_records():
    """Fine patterns that expose a wrong weight, a shifted index or a counted d128."""
    coarse = (1, 0, 0, 1, 0)
    patterns = [
        (1,) + (0,) * 128,
        (0,) * 128 + (1,),
        (0,) * 127 + (1, 0),
        (0, 1) + (0,) * 127,
        (1,) * 129,
        (1,) * 128 + (0,),
        (0,) * 129,
        tuple(j % 2 for j in range(129)),
        tuple(1 - j % 2 for j in range(129)),
    ]
    records = [Record(coarse, guard, fine) for fine in patterns for guard in (0, 1)]
    records.append(Record((0, 0, 0, 0, 0), 0, patterns[0]))
    records.append(Record((1, 1, 1, 1, 1), 1, patterns[4]))
    return records


def case_records():
    records = []
    for path in sorted(CASES.glob("*.txt")):
        try:
            records.append(load(path))
        except RecordError:
            continue
    return records


def modulator_records():
    values = np.concatenate([np.linspace(8.5, 31.0, 91),
                             [n + offset for n in range(9, 31) for offset in (-1e-3, 1e-3, 0.5 - 1e-3, 0.5 + 1e-3)]])
    return [modulator.convert(x) for x in values]


@pytest.fixture(scope="module")
def words(tmp_path_factory):
    records = hand_records() + case_records() + modulator_records()
    return records, run_logic(records, tmp_path_factory.mktemp("word"))


def test_cases_decode():
    assert len(case_records()) >= 1


def test_word_bit_exact(words):
    records, results = words
    print(f"comparing {len(records)} words")
    mismatches = []
    for record, (k_lo, total) in zip(records, results):
        expected = (backend.low_code(record), backend.fine_sum(record))
        if (k_lo, total) != expected or backend.word_ratio(k_lo, total) != backend.ratio(record):
            mismatches.append(f"{stream(record)}: logic {k_lo} {total}, back end {expected[0]} {expected[1]}")
    assert not mismatches, "\n".join(mismatches[:10])


def test_fine_sum_weights():
    coarse = (1, 0, 0, 0, 0)
    assert backend.fine_sum(Record(coarse, 1, (1,) + (0,) * 128)) == 128
    assert backend.fine_sum(Record(coarse, 1, (0,) * 127 + (1, 0))) == 1
    assert backend.fine_sum(Record(coarse, 1, (0,) * 128 + (1,))) == 0
    assert backend.fine_sum(Record(coarse, 1, (1,) * 129)) == 8256


def test_word_ratio():
    assert backend.word_ratio(17, 0) == 17.0
    assert backend.word_ratio(17, 8385) == 19.0
    assert backend.word_ratio(3, 4192) == pytest.approx(3 + 8384 / 8385)
    with pytest.raises(ValueError):
        backend.word_ratio(32, 0)
    with pytest.raises(ValueError):
        backend.word_ratio(5, -1)


def test_garbled_record_refused(tmp_path):
    short = Record.__new__(Record)
    object.__setattr__(short, "coarse", (1, 0, 0, 0, 0))
    object.__setattr__(short, "guard", 1)
    object.__setattr__(short, "fine", (0,) * 128)
    with pytest.raises(RecordError):
        run_logic([short], tmp_path)
