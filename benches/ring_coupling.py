#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from surotor import coupling  # noqa: E402
from surotor.netlist import NetlistError  # noqa: E402


def main():
    name = os.environ.get("SIGNOFF_NETLIST")
    if not name:
        raise NetlistError("SIGNOFF_NETLIST is not set")
    path = Path(name)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    print(f"netlist {path}")
    for line in coupling.report(path.read_text(errors="replace")):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        print(f"ring_coupling: {error}", file=sys.stderr)
        sys.exit(1)
