"""Guard rings and substrate-tap rings.

A ring is a closed annulus of tap diffusion, contacted along its whole
length and covered by Metal1. A p+ ring ties the substrate around NMOS; an
n+ ring in an n-well frames PMOS.
"""

import klayout.db as kdb

from . import tech
from .tech import LayoutError, box
from .vias import contacts

RING_WIDTH = 600
RING_CLEARANCE = 600


def _annulus(outer, width):
    inner = outer.enlarged(-width, -width)
    return kdb.Region(outer) - kdb.Region(inner)


def ring(cell, layout, inner, doping, width=RING_WIDTH):
    """Draw a tap ring whose diffusion starts at box `inner`; returns its outer box."""
    if doping not in ("p", "n"):
        raise LayoutError(f"ring doping {doping!r} is neither 'p' nor 'n'")
    if width < tech.CNT + 2 * tech.CNT_ACT_ENC:
        raise LayoutError(f"ring width {width} nm cannot hold a contact")
    if inner.width() <= 0 or inner.height() <= 0:
        raise LayoutError("ring must enclose a non-empty box")
    outer = inner.enlarged(width, width)
    diffusion = _annulus(outer, width)
    cell.shapes(tech.layer(layout, "Activ")).insert(diffusion)
    cell.shapes(tech.layer(layout, "Metal1")).insert(diffusion)

    field = tech.CNT_ACT_ENC
    sides = [
        (outer.left + field, outer.bottom + field, outer.right - field, outer.bottom + width - field),
        (outer.left + field, outer.top - width + field, outer.right - field, outer.top - field),
        (outer.left + field, outer.bottom + width + field, outer.left + width - field, outer.top - width - field),
        (outer.right - width + field, outer.bottom + width + field, outer.right - field, outer.top - width - field),
    ]
    for side in sides:
        contacts(cell, layout, *side)

    if doping == "p":
        cell.shapes(tech.layer(layout, "pSD")).insert(
            _annulus(outer.enlarged(tech.PSD_ACT_ENC, tech.PSD_ACT_ENC),
                     width + 2 * tech.PSD_ACT_ENC))
    else:
        well = outer.enlarged(tech.NWELL_ACT_ENC, tech.NWELL_ACT_ENC)
        cell.shapes(tech.layer(layout, "NWell")).insert(well)
    return outer


def guard_ring(cell, layout, devices, kind, clearance=RING_CLEARANCE, width=RING_WIDTH):
    """Ring around the box `devices`: p+ for NMOS (kind 'n'), n-well ring for PMOS."""
    if kind not in ("n", "p"):
        raise LayoutError(f"guard ring kind {kind!r} is neither 'n' nor 'p'")
    if clearance < tech.PSD_GATE_SPACE:
        raise LayoutError(f"clearance {clearance} nm is under pSD.j ({tech.PSD_GATE_SPACE} nm)")
    inner = devices.enlarged(clearance, clearance)
    return ring(cell, layout, inner, "p" if kind == "n" else "n", width)


def substrate_tap_ring(cell, layout, block, clearance=2 * RING_CLEARANCE, width=2 * RING_WIDTH):
    """A wider p+ ring that ties the substrate around a whole block."""
    return ring(cell, layout, block.enlarged(clearance, clearance), "p", width)
