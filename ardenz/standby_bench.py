"""Standby bench: the macro powered down, the bench clock running."""

import os
from pathlib import Path

from .convert_bench import NUMERICS, macro_deck
from .spice import SimulationError, command, run, values

SETTLE = 60e-6
STOP = 100e-6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    # Hold the logic idle and average the analog supply once every node has settled
    control = f"""save EN CLKA vdda xdut.swap i(vdda) i(vddd)
tran 500n {STOP} uic
meas tran idd avg i(vdda) from={SETTLE} to={STOP}
meas tran en_max max v(EN) from={SETTLE} to={STOP}
meas tran clka_max max v(CLKA) from={SETTLE} to={STOP}
meas tran swap_min min v(xdut.swap) from={SETTLE} to={STOP}
meas tran vdda_min min v(vdda) from={SETTLE} to={STOP}
echo "idd = $&idd"
echo "en_max = $&en_max"
echo "clka_max = $&clka_max"
echo "swap_min = $&swap_min"
echo "vdda_min = $&vdda_min"
wrdata supply.txt i(vdda)
"""
    print("standby: macro powered down", flush=True)
    log, cpu = run(macro_deck(header, netlist, "Ardenz standby", False, control, options=f"reltol=1e-4 {NUMERICS}"), folder, "standby")
    sim = values(log, ["idd", "en_max", "clka_max", "swap_min", "vdda_min"])
    if sim["en_max"] > 0.1 or sim["clka_max"] > 0.1:
        raise SimulationError("EN or CLKA moved while the macro should be powered down")

    # Check that the core rests in state B, as the wake-up benches assume
    if not sim["swap_min"] > 0.9 * sim["vdda_min"]:
        raise SimulationError(f"SWAP fell to {sim['swap_min']:.3f} V in power-down, so the core left state B")
    print(f"idd_na = {-sim['idd'] * 1e9:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    command(main, "standby")
