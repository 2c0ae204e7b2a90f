"""HBT settings on an extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

MODEL = "npn13g2"
SELFT = re.compile(r"\bselft\s*=\s*\S+", re.IGNORECASE)


class NetlistError(ValueError):
    """An extracted netlist that cannot be read."""


def logical_lines(text):
    """Group physical lines into SPICE lines, each a list of its physical lines."""
    groups = []
    for line in text.splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def is_hbt(words):
    """True for an instance line of the kit's npn13G2."""
    if not words or not words[0].upper().startswith("X"):
        return False
    names = [word for word in words[1:] if "=" not in word]
    return bool(names) and names[-1].lower() == MODEL


def set_selft(text, value=0):
    """Return the netlist with selft=value on every npn13G2 instance, and their count."""
    groups = logical_lines(text)
    starts = [group[0].split()[0].lower() for group in groups if group[0].split()]
    if ".subckt" not in starts or ".ends" not in starts:
        raise NetlistError("no .subckt ... .ends block")

    count = 0
    out = []
    for group in groups:
        words = " ".join(line.lstrip("+") for line in group).split()
        if not is_hbt(words):
            out.extend(group)
            continue
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        if len(nodes) != 4:
            raise NetlistError(f"npn13G2 instance with {len(nodes)} nodes: {group[0]}")

        # Replace a setting already there, else append one to the last line
        setting = f"selft={value}"
        if any(SELFT.search(line) for line in group):
            group = [SELFT.sub(setting, line) for line in group]
        else:
            group = group[:-1] + [group[-1].rstrip() + " " + setting]
        out.extend(group)
        count += 1

    if count == 0:
        raise NetlistError("no npn13G2 instance")
    return "\n".join(out) + "\n", count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="netlist written by signoff extract")
    parser.add_argument("target", type=Path)
    parser.add_argument("--selft", type=int, default=0)
    args = parser.parse_args(argv)

    try:
        text, count = set_selft(args.source.read_text(), args.selft)
    except (OSError, NetlistError) as error:
        print(f"extracted: {args.source}: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(text)
    print(f"extracted: wrote {args.target} with selft={args.selft} on {count} npn13G2 instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
