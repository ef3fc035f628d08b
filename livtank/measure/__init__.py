"""Figures printed by ngspice decks as 'name = value' lines."""

import re

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class MeasureError(RuntimeError):
    """A figure is missing, printed twice, or not a number."""


def parse_figures(text, names):
    """Values of the named figures; every name must appear once with a number."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{name} = {value!r} is not a number") from None
        if number != number:
            raise MeasureError(f"{name} is nan")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"missing figures: {', '.join(missing)}")
    return found
