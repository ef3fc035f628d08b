"""Multi-finger sg13_lv_nmos and sg13_lv_pmos devices.

Fingers run vertically over one Activ island. Source and drain strips
alternate (source first), every strip carries a column of contacts and a
Metal1 strip, and the gates join in a poly bar above the island. Callers
mirror the cell to put the gate bar below. Fingers too narrow to hold a
contact get a square Activ pad under each strip's contact, as the kit's
PCell draws them.
"""

from dataclasses import dataclass

import klayout.db as kdb

from . import tech
from .tech import LayoutError, box
from .vias import contacts

GATE_BAR_GAP = tech.GAT_ACT_SPACE
GATE_CONTACT_LOW = 180
GATE_BAR_HEIGHT = GATE_CONTACT_LOW + tech.CNT + tech.CNT_GAT_ENC - GATE_BAR_GAP
CONTACT_PAD = tech.CNT + 2 * tech.CNT_ACT_ENC
M1_AREA_LENGTH = tech.grid_up(-(-tech.M1_AREA // tech.CNT))


@dataclass(frozen=True)
class Mos:
    """One device: width per finger, length and count of fingers (nm)."""

    kind: str
    finger_width: int
    length: int
    fingers: int

    @classmethod
    def from_um(cls, kind, finger_width, length, fingers):
        return cls(kind, tech.to_nm(finger_width, "finger width"),
                   tech.to_nm(length, "length"), fingers)

    def __post_init__(self):
        if self.kind not in ("n", "p"):
            raise LayoutError(f"device kind {self.kind!r} is neither 'n' nor 'p'")
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise LayoutError(f"fingers = {self.fingers!r} must be a positive integer")
        if not tech.MOS_W_MIN <= self.finger_width <= tech.MOS_W_MAX:
            raise LayoutError(
                f"finger width {self.finger_width / 1000} um lies outside the model's "
                f"{tech.MOS_W_MIN / 1000} to {tech.MOS_W_MAX / 1000} um")
        if self.length < tech.MOS_L_MIN:
            raise LayoutError(
                f"length {self.length / 1000} um is under the kit minimum "
                f"{tech.MOS_L_MIN / 1000} um")
        if self.length > tech.MOS_L_MAX:
            raise LayoutError(f"length {self.length / 1000} um is over the model's "
                              f"{tech.MOS_L_MAX / 1000} um")
        for name, value in (("finger width", self.finger_width), ("length", self.length)):
            if not tech.on_grid(value):
                raise LayoutError(f"{name} {value} nm is off the {tech.GRID} nm grid")

    @property
    def model(self):
        return "sg13_lv_nmos" if self.kind == "n" else "sg13_lv_pmos"

    @property
    def width(self):
        return self.finger_width * self.fingers

    @property
    def narrow(self):
        return self.finger_width < CONTACT_PAD

    @property
    def gate_space(self):
        """Contact to gate, set by Gat.d instead of Cnt.f beside a contact pad."""
        if self.narrow:
            return tech.CNT_ACT_ENC + tech.GAT_ACT_SPACE
        return tech.CNT_GATE_SPACE

    # source and drain lengths; the model's z1 and z2 where a finger holds its contact
    @property
    def sd_end(self):
        return tech.CNT_ACT_ENC + tech.CNT + self.gate_space

    @property
    def sd_inner(self):
        return 2 * self.gate_space + tech.CNT

    @property
    def pitch(self):
        return self.length + self.sd_inner

    @property
    def active_length(self):
        return 2 * self.sd_end + self.fingers * self.length + (self.fingers - 1) * self.sd_inner

    def gate_x(self, index):
        return self.sd_end + index * self.pitch

    def strip_x(self, index):
        """Left and right edge of source/drain strip `index` (0 .. fingers)."""
        if index == 0:
            left = tech.CNT_ACT_ENC
        else:
            left = self.gate_x(index - 1) + self.length + self.gate_space
        return left, left + tech.CNT

    def contact_field(self):
        """Bottom and top of every strip's contact column."""
        if self.narrow:
            bottom = -tech.grid_up((CONTACT_PAD - self.finger_width) // 2) + tech.CNT_ACT_ENC
            return bottom, bottom + tech.CNT
        return tech.CNT_ACT_ENC, self.finger_width - tech.CNT_ACT_ENC

    def diffusion(self):
        """Bounding box of the device's Activ, contact pads included."""
        bottom, top = self.contact_field()
        return kdb.Box(0, min(0, bottom - tech.CNT_ACT_ENC),
                       self.active_length, max(self.finger_width, top + tech.CNT_ACT_ENC))

    @property
    def strip_top(self):
        return self.contact_field()[1] + tech.M1_ENDCAP

    @property
    def strip_bottom(self):
        # short strips grow downward to the minimum Metal1 area, away from the gate metal
        bottom = self.contact_field()[0] - tech.M1_ENDCAP
        return min(bottom, self.strip_top - M1_AREA_LENGTH)

    def gate_bar(self):
        """Poly bar joining the fingers above the island."""
        centre = self.active_length // 2
        half = (tech.CNT + 2 * tech.CNT_GAT_ENC) // 2
        left = min(self.gate_x(0), centre - half)
        right = max(self.gate_x(self.fingers - 1) + self.length, centre + half)
        bottom = self.diffusion().top + GATE_BAR_GAP
        return kdb.Box(left, bottom, right, bottom + GATE_BAR_HEIGHT)

    def gate_metal(self):
        bar = self.gate_bar()
        low = self.diffusion().top + GATE_CONTACT_LOW
        inset = tech.CNT_GAT_ENC - tech.M1_ENDCAP
        left = bar.left + inset
        right = bar.right - inset
        # a short bar's metal is widened to the minimum Metal1 area
        shortfall = M1_AREA_LENGTH - (right - left)
        if shortfall > 0:
            grow = tech.grid_up((shortfall + 1) // 2)
            left -= grow
            right += grow
        return kdb.Box(left, low, right, low + tech.CNT)

    def draw(self, layout, name):
        cell = layout.create_cell(name)
        w = self.finger_width
        box(cell, layout, "Activ", 0, 0, self.active_length, w)

        bar = self.gate_bar()
        for index in range(self.fingers):
            x = self.gate_x(index)
            box(cell, layout, "GatPoly", x, -tech.GAT_ENDCAP, x + self.length, bar.bottom)
        cell.shapes(tech.layer(layout, "GatPoly")).insert(bar)

        gate = self.gate_metal()
        contacts(cell, layout, bar.left + tech.CNT_GAT_ENC, gate.bottom,
                 bar.right - tech.CNT_GAT_ENC, gate.top)
        cell.shapes(tech.layer(layout, "Metal1")).insert(gate)

        low, high = self.contact_field()
        for index in range(self.fingers + 1):
            left, right = self.strip_x(index)
            if self.narrow:
                enclosure = tech.CNT_ACT_ENC
                box(cell, layout, "Activ", left - enclosure, low - enclosure,
                    right + enclosure, high + enclosure)
            contacts(cell, layout, left, low, right, high)
            box(cell, layout, "Metal1", left, self.strip_bottom, right, self.strip_top)

        if self.kind == "p":
            diffusion = self.diffusion()
            implant = diffusion.enlarged(tech.PSD_GATE_SPACE, tech.PSD_GATE_SPACE)
            cell.shapes(tech.layer(layout, "pSD")).insert(implant)
            well = tech.NWELL_ACT_ENC
            box(cell, layout, "NWell", -well, min(diffusion.bottom, -tech.GAT_ENDCAP) - well,
                self.active_length + well, bar.top + well)
        return cell
