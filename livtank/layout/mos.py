"""Multi-finger sg13_lv_nmos and sg13_lv_pmos devices.

Fingers run vertically over one Activ island. Source and drain strips
alternate (source first), every strip carries a column of contacts and a
Metal1 strip, and the gates join in a poly bar above the island. Callers
mirror the cell to put the gate bar below.
"""

from dataclasses import dataclass

import klayout.db as kdb

from . import tech
from .tech import LayoutError, box
from .vias import contacts

GATE_BAR_GAP = tech.GAT_ACT_SPACE
GATE_CONTACT_LOW = 180
GATE_BAR_HEIGHT = GATE_CONTACT_LOW + tech.CNT + tech.CNT_GAT_ENC - GATE_BAR_GAP
STRIP_INSET = tech.CNT_ACT_ENC - tech.M1_ENDCAP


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
    def pitch(self):
        return self.length + tech.SD_INNER

    @property
    def active_length(self):
        return 2 * tech.SD_END + self.fingers * self.length + (self.fingers - 1) * tech.SD_INNER

    def gate_x(self, index):
        return tech.SD_END + index * self.pitch

    def strip_x(self, index):
        """Left and right edge of source/drain strip `index` (0 .. fingers)."""
        if index == 0:
            left = tech.CNT_ACT_ENC
        else:
            left = self.gate_x(index - 1) + self.length + tech.CNT_GATE_SPACE
        return left, left + tech.CNT

    @property
    def strip_top(self):
        return self.finger_width - STRIP_INSET

    @property
    def strip_bottom(self):
        return STRIP_INSET

    def gate_bar(self):
        """Poly bar joining the fingers above the island."""
        centre = self.active_length // 2
        half = (tech.CNT + 2 * tech.CNT_GAT_ENC) // 2
        left = min(self.gate_x(0), centre - half)
        right = max(self.gate_x(self.fingers - 1) + self.length, centre + half)
        bottom = self.finger_width + GATE_BAR_GAP
        return kdb.Box(left, bottom, right, bottom + GATE_BAR_HEIGHT)

    def gate_metal(self):
        bar = self.gate_bar()
        low = self.finger_width + GATE_CONTACT_LOW
        inset = tech.CNT_GAT_ENC - tech.M1_ENDCAP
        return kdb.Box(bar.left + inset, low, bar.right - inset, low + tech.CNT)

    def draw(self, layout, name):
        cell = layout.create_cell(name)
        w = self.finger_width
        box(cell, layout, "Activ", 0, 0, self.active_length, w)

        bar = self.gate_bar()
        for index in range(self.fingers):
            x = self.gate_x(index)
            box(cell, layout, "GatPoly", x, -tech.GAT_ENDCAP, x + self.length, bar.bottom)
        cell.shapes(tech.layer(layout, "GatPoly")).insert(bar)

        low = w + GATE_CONTACT_LOW
        contacts(cell, layout, bar.left + tech.CNT_GAT_ENC, low,
                 bar.right - tech.CNT_GAT_ENC, low + tech.CNT)
        cell.shapes(tech.layer(layout, "Metal1")).insert(self.gate_metal())

        for index in range(self.fingers + 1):
            left, right = self.strip_x(index)
            contacts(cell, layout, left, tech.CNT_ACT_ENC, right, w - tech.CNT_ACT_ENC)
            box(cell, layout, "Metal1", left, self.strip_bottom, right, self.strip_top)

        if self.kind == "p":
            enclosure = tech.PSD_GATE_SPACE
            box(cell, layout, "pSD", -enclosure, -enclosure,
                self.active_length + enclosure, w + enclosure)
            well = tech.NWELL_ACT_ENC
            box(cell, layout, "NWell", -well, -max(well, tech.GAT_ENDCAP + well),
                self.active_length + well, bar.top + well)
        return cell
