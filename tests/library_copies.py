"""Copies of the committed libraries that keep some of their cells, for tests of the benches."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def committed(corner):
    return ROOT / "lib" / f"sg13g2_io_pads_{corner}.lib"


def keep_cells(corner, cells, path, change=lambda text: text):
    """Writes a copy of the committed library of the corner that keeps only the named cells."""
    lines, dropping = [], False
    for line in committed(corner).read_text().splitlines():
        found = re.match(r"  cell \((\w+)\) \{$", line)
        if found and found[1] not in cells:
            dropping = True
        if not dropping:
            lines.append(line)
        elif line == "  }":
            dropping = False
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(change("\n".join(lines) + "\n"))
    return path
