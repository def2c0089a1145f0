import os
import re
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def environment():
    """The run's header, cell netlist, folder, supply and corner, as signoff sets them for a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ValueError(f"not set: {', '.join(missing)}")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
    }


# scheduling niceness of each command bench's simulations: the transistor lane is the longest run of a
# sign-off, so the others yield to it and fill the cores that it leaves
PRIORITY = {"lane": 0, "model": 3, "ring_free": 6, "ring_lock": 6, "ring_pick": 3, "trim_order": 6}


def yield_to_lane(name):
    """Lower this process's and its simulations' priority by the bench's PRIORITY entry."""
    os.nice(PRIORITY[name])


def printed_figures(lines):
    """The `name = number` lines among lines, as {name: value}; such a line without a number raises ValueError."""
    figures = {}
    for line in lines:
        found = FIGURE.match(line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise ValueError(f"{line.strip()!r} is not a number") from None
    return figures
