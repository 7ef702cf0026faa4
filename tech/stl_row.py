# Row template
import math
import sys
from dataclasses import dataclass
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from tech import stl_rules
else:
    from . import stl_rules

TRACKS = 12

# Rail width in nm. A Metal1 line of 0.16 to 0.36 um carries 0.36 mA average
# (IMAXM1, SG13G2 Process Specification, section Maximum Current Densities).
# The widest driver of the register file, stl_buf_x8, charging 0.5 pF at
# 1.32 V and 100 MHz draws 0.066 mA, so 0.26 um carries it five times over.
# At 0.26 um the Metal1 space to a wire or a Via1 pad on track 1 or 11 is at
# least M1.b, so all eleven signal tracks stay usable beside the rails.
RAIL_WIDTH = 260
RAIL_REASON = (
    "0.26 um carries IMAXM1 = 0.36 mA average, five times the 0.066 mA of stl_buf_x8 "
    "driving 0.5 pF at 1.32 V and 100 MHz, and leaves tracks 1 and 11 usable beside the rail"
)

# NWell bottom edge in nm. It splits the Activ height left by the tie strips
# evenly between the NMOS and PMOS bands.
NWELL_BOTTOM = 2520
NWELL_REASON = "splits the device Activ height evenly between NMOS and PMOS"


def nm(value_um):
    return int(round(value_um * 1000))


def up(value, grid):
    return int(math.ceil(value / grid)) * grid


@dataclass(frozen=True)
class Band:
    bottom: int
    top: int

    @property
    def height(self):
        return self.top - self.bottom


class Row:
    def __init__(self, rules=None, thick_oxide=False, nwell_bottom=NWELL_BOTTOM, rail_width=RAIL_WIDTH):
        self.rules = rules or stl_rules.rules()
        self.thick_oxide = thick_oxide
        r = self.rules
        self.grid = nm(r.lef_value("GRID", "MANUFACTURINGGRID"))

        # Pitches from the technology LEF
        self.track_pitch = nm(r.lef_value("Metal1", "PITCH"))
        self.site_width = nm(r.lef_value("Metal2", "PITCH"))
        self.height = TRACKS * self.track_pitch
        self.rail_width = rail_width
        self.nwell_bottom = nwell_bottom

        # Tie strips under the rails
        self.contact = nm(r.number("Cnt.a"))
        tie_half = self.contact // 2 + nm(r.number("Cnt.c"))
        self.ptap = Band(-tie_half, tie_half)
        self.ntap = Band(self.height - tie_half, self.height + tie_half)

        # Implants and well
        suffix = "1" if thick_oxide else ""
        self.psd_strip = Band(self.ptap.bottom - nm(r.number("pSD.c1")), self.ptap.top + nm(r.number("pSD.c1")))
        self.psd = Band(nwell_bottom, self.ntap.bottom - nm(r.number("pSD.d1")))
        self.nwell_top = self.ntap.top + nm(r.number("NW.e" + suffix))

        # Device bands
        nw_c = nm(r.number("NW.c" + suffix))
        nw_d = nm(r.number("NW.d" + suffix))
        psd_gate_space = nm(r.number("pSD.j" + suffix))
        psd_gate_enclosure = nm(r.number("pSD.i" + suffix))
        act_space = nm(r.number("Act.b"))
        self.nmos = Band(
            max(self.ptap.top + act_space, self.psd_strip.top + psd_gate_space),
            nwell_bottom - max(nw_d, psd_gate_space),
        )
        self.pmos = Band(
            nwell_bottom + max(nw_c, psd_gate_enclosure),
            min(self.ntap.bottom - act_space, self.psd.top - psd_gate_enclosure),
        )

        # Side extensions past the cell edge
        self.edge_margin = up(act_space / 2, self.grid)
        self.nwell_extension = nm(r.number("NW.e" + suffix))
        self.psd_extension = max(nm(r.number("pSD.c1")), nm(r.number("pSD.c")) - self.edge_margin)

        if self.nmos.height <= 0 or self.pmos.height <= 0:
            raise stl_rules.RuleError("row template leaves no device height")

    def tap_psd_rise(self, width):
        """Height in nm by which a tap of this width raises its pSD strip to meet pSD.k between empty
        sites, over its own width only."""
        r = self.rules
        strip = self.psd_strip
        short = r.number("pSD.k") * 1e6 - (width + 2 * self.psd_extension) * strip.height
        if short <= 0:
            return 0
        rise = up(short / width, self.grid)

        # Keep clear of neighbouring NMOS
        # The rise covers the tap's own width only, so a neighbour's gate lies at least its edge margin
        # and Act.c to the side, and its N+ Activ no lower than the NMOS band.
        suffix = "1" if self.thick_oxide else ""
        below = self.nmos.bottom - strip.top - rise
        aside = self.edge_margin + nm(r.number("Act.c"))
        if below < nm(r.number("pSD.d")) or math.hypot(aside, below) < nm(r.number("pSD.j" + suffix)):
            raise stl_rules.RuleError(f"pSD rise of {rise} nm comes within pSD.j{suffix} or pSD.d of a "
                                      "neighbouring NMOS")
        return rise

    def track_y(self, index):
        return index * self.track_pitch

    def track_x(self, index):
        return self.site_width // 2 + index * self.site_width

    @property
    def signal_tracks(self):
        return range(1, TRACKS)

    def width(self, sites):
        return sites * self.site_width


def site_lef(row):
    width = row.site_width / 1000
    height = row.height / 1000
    return (
        "# Generated by tech/stl_row.py from the kit's technology LEF, do not edit\n"
        "VERSION 5.7 ;\n"
        "BUSBITCHARS \"[]\" ;\n"
        "DIVIDERCHAR \"/\" ;\n\n"
        "SITE stl_site\n"
        "  CLASS CORE ;\n"
        "  SYMMETRY Y ;\n"
        f"  SIZE {width:.3f} BY {height:.3f} ;\n"
        "END stl_site\n\n"
        "END LIBRARY\n"
    )


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "lef/stl_site.lef")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(site_lef(Row()))
    print(f"wrote {target}")
