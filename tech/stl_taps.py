# Tap distance
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from tech import stl_rules
    from tech.stl_row import Row
else:
    from . import stl_rules
    from .stl_row import Row

TAP_SITES = 1


def tie_offset(row):
    """Largest vertical gap in nm from device Activ to the tie of its own well."""
    return max(row.ntap.bottom - row.pmos.bottom, row.nmos.top - row.ptap.top)


def latchup_limit(rules):
    return min(rules.number("LU.a"), rules.number("LU.b"))


def tap_distance(rules=None, row=None):
    """Tapcell -distance in um, on the site grid.

    OpenROAD's tapcell puts a tap every twice this distance in a row, so no
    Activ lies farther than the distance from a tap centre along the row. The
    tie covers the whole tap, and the tie offset is added in full as the
    vertical leg, which bounds the Euclidean reach from above."""
    rules = rules or stl_rules.rules()
    row = row or Row(rules)
    reach = int(round(latchup_limit(rules) * 1000)) - row.width(TAP_SITES) // 2 - tie_offset(row)
    if reach < row.site_width:
        raise stl_rules.RuleError(f"latch-up limit {latchup_limit(rules)} um leaves no tap distance")
    return (reach // row.site_width) * row.site_width / 1000


def widest_cell(rules=None, row=None):
    """Widest cell in um that fits between two taps of one row."""
    rules = rules or stl_rules.rules()
    row = row or Row(rules)
    return 2 * tap_distance(rules, row) - row.width(TAP_SITES) / 1000


def check_cell_width(width_um, rules=None, row=None):
    limit = widest_cell(rules, row)
    if width_um >= limit:
        raise stl_rules.RuleError(f"cell width {width_um} um is not below {limit:.2f} um between taps")
    return limit


if __name__ == "__main__":
    print(f"tap distance {tap_distance():.2f} um, widest cell below {widest_cell():.2f} um")
