"""Block decks at chosen corners, each in its own run folder.

Usage: python3 -m maiwell.blocks DECK CORNER [CORNER ...]

A block deck includes build/corners/tt.spice. Each run copies the deck to build/blocks/DECK-CORNER/ with that
line pointing at the corner and every relative include made whole, runs ngspice there and prints the deck's
figures ("name = number" lines). A failed run prints its reason and the command exits non-zero.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import corners

ROOT = Path(__file__).resolve().parent.parent
CORNER_LINE = re.compile(r"(?im)^\.include\s+\S*build/corners/tt\.spice\s*$")
INCLUDE = re.compile(r"(?im)^(\.include|\.lib)\s+(\"?)([^\s\"]+)(\"?)")
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
NGSPICE_REPORT = {"Stack"}
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted")


class BlockError(Exception):
    pass


def prepare(deck, corner, folder):
    text = deck.read_text()
    if corner not in corners.CORNERS:
        raise BlockError(f"no corner named {corner}")
    text, count = CORNER_LINE.subn(f".include {ROOT / 'build/corners' / corner}.spice", text)
    if count != 1:
        raise BlockError(f"{deck} does not include build/corners/tt.spice exactly once")

    def whole(match):
        path = Path(match[3])
        if not path.is_absolute():
            path = (deck.parent / path).resolve()
        return f"{match[1]} {match[2]}{path}{match[4]}"

    text = INCLUDE.sub(whole, text)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck.name).write_text(text)
    return folder / deck.name


def run(deck, corner):
    folder = ROOT / "build/blocks" / f"{deck.stem}-{corner}"
    copy = prepare(deck, corner, folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "build/corners"))
    with open(folder / "run.log", "w") as stream:
        done = subprocess.run(["ngspice", "-b", copy.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=environment, check=False)
    log = (folder / "run.log").read_text(errors="replace")
    failed = FAILED.search(log)
    if done.returncode or failed:
        raise BlockError(f"{deck.name} at {corner}: ngspice exit {done.returncode} {failed[0] if failed else ''}; see {folder}/run.log")
    return [(name, value) for name, value in FIGURE.findall(log) if name not in NGSPICE_REPORT]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    deck, status = Path(argv[0]).resolve(), 0
    for corner in argv[1:]:
        try:
            for name, value in run(deck, corner):
                print(f"{deck.stem} {corner} {name} = {value}")
        except (BlockError, OSError) as error:
            print(f"blocks: error: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
