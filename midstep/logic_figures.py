"""Figures that the logic testbenches print as 'name = N'."""
import re

LINE = re.compile(r"^\s*([a-z_]+)\s*=\s*(.*?)\s*$")
COUNT = re.compile(r"\d+")


class FigureError(ValueError):
    """Raised when a testbench's output lacks a figure or holds one that can't be read."""


def read_figures(text, names):
    """The counts NAMES, each printed exactly once as 'name = N' in TEXT."""
    if not names:
        raise FigureError("no figure asked for")
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if not COUNT.fullmatch(value):
            raise FigureError(f"unreadable figure: {line.strip()!r}")
        if name in found:
            raise FigureError(f"{name} printed more than once")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"not printed: {', '.join(missing)}")
    return found


def require_checked(figures, counts):
    """Raise unless every one of COUNTS in FIGURES is above zero, because a bench that
    checked nothing has passed nothing."""
    empty = [name for name in counts if figures.get(name, 0) <= 0]
    if empty:
        raise FigureError(f"nothing checked: {', '.join(empty)}")
