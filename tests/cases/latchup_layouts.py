"""Writes the synthetic latch-up cases, small GDS layouts whose reach has a closed form, into a folder. Each is
an N+ diffusion strip 1 um high, with substrate ties (P+ diffusion under pSD) beside it. The tests build them in
a temporary folder: python3 tests/cases/latchup_layouts.py FOLDER"""

import sys
from pathlib import Path

import gdstk

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def _box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def _tie(cell, x0, y0=0.0):
    _box(cell, ACTIV, x0, y0, x0 + 1, y0 + 1)
    _box(cell, PSD, x0 - 0.1, y0 - 0.1, x0 + 1.1, y0 + 1.1)


def _write(folder, name, build):
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    top = library.new_cell("top")
    build(top)
    path = Path(folder) / f"{name}.gds"
    library.write_gds(str(path))
    return path


def one_end(top):
    """A tie at x 0..1 and the strip from 2 to 32: its far end lies 31 um from the tie."""
    _tie(top, 0)
    _box(top, ACTIV, 2, 0, 32, 1)


def both_ends(top):
    """Ties at 0..1 and 33..34 with the strip from 2 to 32 between: its middle lies 16 um from each."""
    _tie(top, 0)
    _tie(top, 33)
    _box(top, ACTIV, 2, 0, 32, 1)


def in_a_well(top):
    """As both_ends, with an n-well 2 um above the strip's middle that holds a P+ diffusion, and a long N+ tap
    in an n-well 60 um away. The P+ diffusion is no substrate tie and the tap no N+ diffusion of the
    substrate, so the reach stays 16 um; taken for either, it would fall to about 3 um or rise to about 60."""
    both_ends(top)
    _box(top, NWELL, 14, 3, 20, 7)
    _box(top, ACTIV, 16, 4, 18, 5)
    _box(top, PSD, 15.9, 3.9, 18.1, 5.1)
    _box(top, NWELL, 0, 59, 100, 62)
    _box(top, ACTIV, 1, 60, 99, 61)


def _two_strips(top, near_first):
    """Two strips, one with a tie 5 um from its far end and one 12 um; near_first lists the nearer one first."""
    strips = [(6, 0.0), (13, 10.0)] if near_first else [(13, 10.0), (6, 0.0)]
    for end, y in strips:
        _tie(top, 0, y)
        _box(top, ACTIV, 2, y, end, y + 1)


def near_first(top):
    _two_strips(top, True)


def far_first(top):
    _two_strips(top, False)


def no_tie(top):
    _box(top, ACTIV, 2, 0, 32, 1)


CASES = {"one_end": 31.0, "both_ends": 16.0, "in_a_well": 16.0, "near_first": 12.0, "far_first": 12.0,
         "no_tie": None}


def main(folder):
    return {name: _write(folder, name, globals()[name]) for name in CASES}


if __name__ == "__main__":
    main(sys.argv[1])
