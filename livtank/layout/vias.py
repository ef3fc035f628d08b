"""Contact and via arrays."""

from .tech import (CNT, CNT_SPACE, GRID, VIA1, VIA1_SPACE, VIA1_ENC, box)


def _fit(span, size, space):
    count = max(1, (span + space) // (size + space))
    used = count * size + (count - 1) * space
    # centred, then snapped down to the grid: an off-grid cut breaks the kit's offgrid rule
    return count, (span - used) // 2 // GRID * GRID


def _array(cell, layout, name, x1, y1, x2, y2, size, space):
    nx, offset_x = _fit(x2 - x1, size, space)
    ny, offset_y = _fit(y2 - y1, size, space)
    pitch = size + space
    for i in range(nx):
        for j in range(ny):
            x = x1 + offset_x + i * pitch
            y = y1 + offset_y + j * pitch
            box(cell, layout, name, x, y, x + size, y + size)
    return nx * ny


def contacts(cell, layout, x1, y1, x2, y2):
    """As many contacts as fit in the box, centred; the box is the contact field."""
    return _array(cell, layout, "Cont", x1, y1, x2, y2, CNT, CNT_SPACE)


def via1(cell, layout, x1, y1, x2, y2):
    """Via1 array with its Metal1 and Metal2 landing, the box being the metal."""
    count = _array(cell, layout, "Via1", x1 + VIA1_ENC, y1 + VIA1_ENC,
                   x2 - VIA1_ENC, y2 - VIA1_ENC, VIA1, VIA1_SPACE)
    box(cell, layout, "Metal1", x1, y1, x2, y2)
    box(cell, layout, "Metal2", x1, y1, x2, y2)
    return count
