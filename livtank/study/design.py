"""Inputs that the core study holds fixed: the core pair's size, its current and the band."""

from livtank.cells.core_pair import SPEC
from livtank.study.device import Size

CORE = Size(SPEC.finger_width * SPEC.fingers, SPEC.length, SPEC.fingers)
CURRENT = 2.3e-3
# a saturated current source under Le keeps about this much
SOURCE_V = 0.25

BAND = (21.9e9, 26.7e9)
BOOST_BAND = (22e9, 27e9)
UPPER_BAND = (30e9, 40e9)
SWEEP = (18e9, 40e9)

# Le per side and its DC resistance: about 2 ohm per 2 nH of 6 um TopMetal2 strip
LE = 4e-9
LE_DC_OHM = 4.0
