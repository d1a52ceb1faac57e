"""Figures that the logic testbenches print as 'name = N'."""
import re

LINE = re.compile(r"^\s*([a-z_]+)\s*=\s*(.*?)\s*$")
COUNT = re.compile(r"\d+")

# counts that each run of the loop testbench and the reset testbench must print above zero
LOOP_COUNTS = ["conversions", "code_checks", "sequence_checks", "step_checks", "state_checks",
               "restore_checks", "control_checks", "stray_checks", "runt_checks",
               "residual_checks"]
RESET_COUNTS = ["reset_cases", "reset_output_checks"]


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


def read_loop_figures(text):
    """failures and every loop count from one run of the loop testbench."""
    figures = read_figures(text, ["failures"] + LOOP_COUNTS)
    require_checked(figures, LOOP_COUNTS)
    return figures


def read_reset_figures(text):
    """unknown_outputs and the reset counts from one run of the reset testbench."""
    figures = read_figures(text, ["unknown_outputs"] + RESET_COUNTS)
    require_checked(figures, RESET_COUNTS)
    return figures
