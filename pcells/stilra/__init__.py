# Stilra PCell library
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# KLayout catches an exception raised while a PCell is produced and goes on with the cell as far as it
# was drawn, so each PCell records its failure here for the GDS writer to stop on.
FAILURES = []

import klayout.db as db  # noqa: E402

from . import buf, lslat, lsup, rfbit, tap  # noqa: E402
from .functions import pin_direction  # noqa: E402,F401

LIBRARY = "Stilra"

# Cell name, PCell class and the fixed parameters that the GDS writer places
CELLS = {
    "stl_tap": (tap.Tap, {"sites": 1}),
    "stl_lsup_x1": (lsup.Lsup, {"drive": 1}),
    "stl_lslat_x1": (lslat.Lslat, {}),
    "stl_rfbit_x1": (rfbit.Rfbit, {}),
    "stl_buf_x8": (buf.Buf, {"drive": 8}),
}


class StilraLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "Stilra register cells for SG13G2"
        for name, (declaration, _) in CELLS.items():
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY)


_library = None


def library():
    global _library
    if _library is None:
        _library = StilraLibrary()
    return _library
