import math
import os
import re
import sys
from pathlib import Path

from . import spice, spread

TONE_DBM = -35.0  # available from the cal bench's 50 ohm source
FAILED = ("timestep too small", "simulation(s) aborted", "no such vector")


def level_dbm(gain_db):
    if not math.isfinite(gain_db):
        raise RuntimeError(f"the chain's gain is {gain_db}")
    return TONE_DBM + gain_db


def bench_deck(source, text, level):
    """A bench deck with the corner's header and cells and plevel set ahead of its own lines."""
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", str(spice.ROOT))
    return f"{title}\n{source.header}\n{source.cells}\n.param plevel={level:.6g}\n{body}"


def expected_names(text):
    """Figures that a deck prints with echo "name = ..."."""
    names = list(dict.fromkeys(re.findall(r'^\s*echo\s+"(\w+) = ', text, re.MULTILINE)))
    if not names:
        raise RuntimeError("the deck prints no figure")
    return names


def figures(names, log):
    """Every value printed under each name, in order. A name that is missing or not a number fails."""
    found = []
    for name in names:
        values = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
        if not values:
            raise RuntimeError(f"the run printed no {name}")
        for value in values:
            try:
                number = float(value)
            except ValueError:
                raise RuntimeError(f"{name} is {value}") from None
            if not math.isfinite(number):
                raise RuntimeError(f"{name} is {value}")
            found.append((name, number))
    return found


def check_log(log):
    lowered = log.lower()
    for phrase in FAILED:
        if phrase in lowered:
            raise RuntimeError(f"the run reports {phrase!r}")


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m vband_model.level BENCH.sp")
    deck_path = spice.ROOT / argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise SystemExit("SIGNOFF_DIR does not name a folder; run under signoff")
    source = spice.from_signoff()
    text = deck_path.read_text()
    names = expected_names(text)

    # LEVEL FROM THE CHAIN
    # A mismatch sample is drawn afresh in each of the two decks, so the level carries the
    # chain's draw and the bench its blocks' own.
    _, log = spice.run(spread.deck(source), [], workdir=folder / "chain")
    check_log(log)
    code = spread.printed(log, "code")
    gain = spread.printed(log, "gain_db")
    level = level_dbm(gain)

    # BENCH AT THAT LEVEL
    _, log = spice.run(bench_deck(source, text, level), [], workdir=folder / "bench")
    check_log(log)
    for name, value in figures(names, log):
        print(f"{name} = {value:.6g}")
    print(f"chain_code = {code:.0f}")
    print(f"chain_s21_db = {gain:.4f}")
    print(f"level_dbm = {level:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
