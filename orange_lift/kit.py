# ------------------------------------------------------------------------------------------
# kit.py  the kit's corner libraries for decks run in plain ngspice
# ------------------------------------------------------------------------------------------
"""Lines that load the IHP SG13G2 corner libraries, temperature and supply for a deck."""

import os
from pathlib import Path


def corner_lines(mos, res, cap, temp, vdd):
    """.lib lines for MOS (tt, ss, ff), resistors and capacitors (typ, wcs, bcs), .temp and vdd."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{mos}",
        f".lib {models}/cornerMOShv.lib mos_{mos}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
        ""])
