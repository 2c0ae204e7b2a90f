"""Process corners for runs outside sign-off."""

from .spice import STDCELLS, pdk_root

CORNERS = {
    "typical": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt",
                    temp=27, vdd=3.3, vdd_logic=1.2),
    "slow": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss",
                 temp=-40, vdd=2.7, vdd_logic=1.08),
    "fast": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff",
                 temp=125, vdd=3.6, vdd_logic=1.32),
}


def header(corner, temp=None, stdcells=False, settings=None, seed=1, mismatch=False):
    """Model libraries and parameters of one corner, as a deck fragment.

    settings gives the corner's sections and conditions where it is not one
    of CORNERS (a crossed corner); mismatch takes the sections that draw
    mismatch with the seed.
    """
    c = settings or CORNERS[corner]
    models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f"* {corner}"]
    for lib, section in (("MOSlv", c["mos"]), ("MOShv", c["mos"]), ("RES", c["res"]),
                         ("CAP", c["cap"]), ("HBT", c["hbt"]), ("DIO", c["dio"])):
        if mismatch and lib != "DIO":
            section += "_mismatch"
        lines.append(f".lib {models}/corner{lib}.lib {section}")
    lines += [f".option seed={seed}", f".temp {c['temp'] if temp is None else temp}",
              f".param vdd={c['vdd']}", f".param vdd_logic={c['vdd_logic']}"]
    if stdcells:
        lines.append(f".include {pdk_root() / STDCELLS}")
    return "\n".join(lines) + "\n"
