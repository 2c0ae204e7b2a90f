"""Running ngspice decks from the benches."""

import os
import resource
import subprocess
import sys
from pathlib import Path

from .decisions import RecordError

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class SimulationError(RuntimeError):
    """ngspice failed or printed something that cannot be used."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise SimulationError("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root)


def environment(folder):
    """ngspice's environment: the kit's OSDI models and one thread."""
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    if not env.get("SPICE_USERINIT_DIR"):
        osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        if not osdi:
            raise SimulationError("the kit's OSDI models are missing")
        lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi '{path}'" for path in osdi]
        Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def child_seconds():
    """CPU seconds of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck, folder, name):
    """Run one deck in batch mode; returns its log text and the child CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    before = child_seconds()
    # Keep stderr apart: its notes (gmin stepping) would otherwise land inside printed value lines
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment(folder),
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    cpu = child_seconds() - before
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {path}")
    for marker in ("Error:", "error:", "failed to load", "Cannot open", "simulation(s) aborted", "Timestep too small", "timestep too small"):
        if marker in log:
            line = next(l for l in log.splitlines() if marker in l)
            raise SimulationError(f"{path}: {line.strip()}")
    return log, cpu


def values(log, names):
    """Read `name = value` lines printed by a deck."""
    found = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                found[parts[0].strip()] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                raise SimulationError(f"unreadable line {line!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"deck printed no {', '.join(missing)}")
    return found


def command(main, name):
    """Run a command bench's main; a failed simulation or record exits 1."""
    try:
        sys.exit(main())
    except (SimulationError, RecordError, KeyError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
