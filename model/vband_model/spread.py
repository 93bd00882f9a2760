"""Spread of the calibrated gain over the corners, run by signoff as the command bench spread.

One run simulates the whole chain at every corner of the locked limits, with the cells that
signoff hands the bench and each corner's own libraries, temperature and supply. At each
corner the chain takes the code with the highest S21 at 62.5 GHz (the benches' own search),
and the figure is the highest of those gains less the lowest.
"""

import math
import os
import re
import sys
from pathlib import Path

from . import bench, spice


def deck(source):
    return bench.top_deck(source, "spread, calibrated S21 at 62.5 GHz", 8, f""".include {spice.ROOT}/benches/code_search.inc
let gain = center[best]
echo "code = $&best"
echo "gain_db = $&gain"
""")


def printed(log, name):
    """The one value that a run echoed as 'name = value'."""
    found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"expected one {name} in the run's output, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        raise RuntimeError(f"{name} is {found[0]}")
    return value


def spread(gains, corners):
    """Highest less lowest gain in dB; every corner must have a finite gain."""
    missing = [name for name in corners if name not in gains]
    if missing:
        raise ValueError(f"no gain at {', '.join(missing)}")
    values = [gains[name] for name in corners]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a corner's gain is not a number")
    return max(values) - min(values)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise SystemExit("SIGNOFF_DIR does not name a folder; run under signoff")
    cells = spice.from_signoff().cells
    corners = list(spice.corners())
    gains = {}
    for name in corners:
        source = spice.Source(spice.header(name, stdcells=False), cells, name)
        _, log = spice.run(deck(source), [], workdir=folder / name)
        gains[name] = printed(log, "gain_db")
        print(f"code_{name} = {printed(log, 'code'):.0f}")
        print(f"s21_{name}_db = {gains[name]:.4f}")
    print(f"spread_db = {spread(gains, corners):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
