"""Decision records of one conversion."""

from dataclasses import dataclass
from pathlib import Path

COARSE_STEPS = 5
FINE_CYCLES = 128
FINE_DECISIONS = FINE_CYCLES + 1


class RecordError(ValueError):
    """A decision record that cannot be decimated."""


@dataclass(frozen=True)
class Record:
    coarse: tuple
    guard: int
    fine: tuple

    def __post_init__(self):
        if len(self.coarse) != COARSE_STEPS:
            raise RecordError(f"coarse code has {len(self.coarse)} decisions, expected {COARSE_STEPS}")
        if len(self.fine) != FINE_DECISIONS:
            raise RecordError(f"fine record has {len(self.fine)} decisions, expected {FINE_DECISIONS}")
        for name, values in (("coarse", self.coarse), ("guard", (self.guard,)), ("fine", self.fine)):
            for value in values:
                if value not in (0, 1):
                    raise RecordError(f"{name} decision {value!r} is neither 0 nor 1")

    @classmethod
    def from_stream(cls, bits):
        """Split the conversion's decisions in the order the logic reads them."""
        bits = tuple(bits)
        expected = COARSE_STEPS + 1 + FINE_DECISIONS
        if len(bits) != expected:
            raise RecordError(f"conversion read {len(bits)} decisions, expected {expected}")
        return cls(bits[:COARSE_STEPS], bits[COARSE_STEPS], bits[COARSE_STEPS + 1:])

    def text(self):
        return "\n".join([
            "# Ardenz decisions",
            "coarse " + " ".join(map(str, self.coarse)),
            f"guard {self.guard}",
            "fine " + " ".join(map(str, self.fine)),
            "",
        ])


def _parse_bits(words, line_number):
    bits = []
    for word in words:
        if word not in ("0", "1"):
            raise RecordError(f"line {line_number}: decision {word!r} is neither 0 nor 1")
        bits.append(int(word))
    return tuple(bits)


def parse(text):
    """Read a record written by Record.text."""
    fields = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, *words = line.split()
        if key not in ("coarse", "guard", "fine"):
            raise RecordError(f"line {line_number}: unknown field {key!r}")
        if key in fields:
            raise RecordError(f"line {line_number}: field {key!r} given twice")
        fields[key] = _parse_bits(words, line_number)
    for key in ("coarse", "guard", "fine"):
        if key not in fields:
            raise RecordError(f"record has no {key} field")
    if len(fields["guard"]) != 1:
        raise RecordError(f"guard field has {len(fields['guard'])} decisions, expected 1")
    return Record(fields["coarse"], fields["guard"][0], fields["fine"])


def load(path):
    text = Path(path).read_text()
    if not text.strip():
        raise RecordError(f"{path} is empty")
    return parse(text)
