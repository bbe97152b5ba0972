"""The single-height template: the kit's rail, tap and well numbers, and our device rows."""

import dataclasses

from .rules import Rules

# The kit's cells' own numbers, in nm (read from sg13g2_stdcell.gds); doc/template.md states them.
SITE_WIDTH = 480
ROW_HEIGHT = 3780
RAIL_HALF = 220
TAP_ACTIV_HALF = 150
TAP_PSD_HALF = 180
TAP_PITCH = 480
TAP_OFFSET = 240
NWELL_BOTTOM = 1750
NWELL_TOP = 4170
NWELL_OVERHANG = 240
PSD_BOTTOM = 1760
PSD_TOP = 3600
PSD_OVERHANG = 70

# Block tracks: horizontal layers every 420 nm from the row's bottom edge.
TRACK_PITCH_Y = 420


class TemplateError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Template:
    """Every y position of the single-height template, in nm."""

    rules: Rules
    width: int = 0

    # rows of the routing grid
    @property
    def channel(self):
        """The poly contact and pin row between the device rows."""
        return 4 * TRACK_PITCH_Y

    @property
    def upper_channel(self):
        """A second metal row above the poly contacts, also a pin row."""
        return 5 * TRACK_PITCH_Y

    @property
    def n_top(self):
        """NMOS Activ is aligned to its top edge, so that its first contact row is block track 3."""
        top = 3 * TRACK_PITCH_Y + self.rules.nm("Cnt_a") // 2 + self.rules.nm("Cnt_c")
        if top > NWELL_BOTTOM - self.rules.nm("NW_d"):
            raise TemplateError(f"NMOS Activ top at {top} nm is closer than NW_d to the NWell at {NWELL_BOTTOM} nm")
        if top > self.channel - self.rules.nm("Cnt_a") // 2 - self.rules.nm("Cnt_e"):
            raise TemplateError(f"NMOS Activ top at {top} nm is closer than Cnt_e to the poly contacts "
                                f"at {self.channel} nm")
        return top

    @property
    def p_top(self):
        """PMOS Activ is aligned to its top edge, as far up as pSD enclosure of the gate allows."""
        return PSD_TOP - self.rules.nm("pSD_i")

    @property
    def n_bottom_limit(self):
        """Lowest NMOS gate edge: pSD of the substrate tap is pSD_j away."""
        return max(TAP_PSD_HALF + self.rules.nm("pSD_j"), TAP_ACTIV_HALF + self.rules.nm("Act_b"))

    @property
    def p_bottom_limit(self):
        return max(NWELL_BOTTOM + self.rules.nm("NW_c"), PSD_BOTTOM + self.rules.nm("pSD_i"))

    def max_width(self, kind):
        if kind == "n":
            return self.n_top - self.n_bottom_limit
        return self.p_top - self.p_bottom_limit

    def activ(self, kind, width):
        """(bottom, top) of a device's Activ."""
        if width > self.max_width(kind):
            raise TemplateError(f"{kind}MOS width {width} nm is over the template's {self.max_width(kind)} nm")
        if kind == "n":
            return self.n_top - width, self.n_top
        return self.p_top - width, self.p_top

    def slots(self, kind):
        """Contact rows of a device row, from its aligned edge inward."""
        pitch = self.rules.nm("Cnt_a") + self.rules.nm("Cnt_b")
        first = self.rules.nm("Cnt_c") + self.rules.nm("Cnt_a") // 2
        if kind == "n":
            return [self.n_top - first - k * pitch for k in range(2)]
        return [self.p_top - first - k * pitch for k in range(3)]

    def slot_fits(self, kind, y, width):
        bottom, top = self.activ(kind, width)
        half = self.rules.nm("Cnt_a") // 2
        enclosure = self.rules.nm("Cnt_c")
        return y - half >= bottom + enclosure and y + half <= top - enclosure

    @property
    def lower_track(self):
        """A metal row under the NMOS, as close to the VSS rail as the wide-metal space allows."""
        return RAIL_HALF + self.rules.nm("M1_e") + self.rules.nm("M1_a") // 2

    def rows(self):
        """Routing rows in y order, rails excluded."""
        return sorted([self.lower_track] + self.slots("n") + [self.channel, self.upper_channel] + self.slots("p"))

    @property
    def pin_rows(self):
        return [y for y in self.rows() if y % TRACK_PITCH_Y == 0]

    # gate poly
    def poly_span(self, kind, width):
        """Gate poly without its contact: the Activ plus the end caps."""
        bottom, top = self.activ(kind, width)
        cap = self.rules.nm("Gat_c")
        return bottom - cap, top + cap

    def poly_pad(self):
        """Half size of the poly square around a gate contact."""
        return self.rules.nm("Cnt_a") // 2 + self.rules.nm("Cnt_d")
