"""Latch-up reach of a drawn layout: the farthest that any part of an N+ diffusion outside the n-wells lies from a
substrate tie (P+ diffusion outside the n-wells). The kit's rule LU.b allows 20 um. The kit's KLayout deck passes
a diffusion polygon once any part of it lies within reach, so a wide multi-finger NMOS whose far fingers are out
of reach passes there; this check measures every part.

    python3 -m rimpix.latchup LAYOUT.gds [--limit 20]

It prints the reach and exits non-zero when the reach is over the limit or the layout cannot be judged."""

import argparse
import sys

import gdstk

# SG13G2 LAYERS (layer, datatype), as the kit's DRC deck reads them
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, DIGISUB = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (60, 0)
LIMIT = 20.0  # um, LU.b
RESOLUTION = 0.01  # um, to which the reach is found


class LatchupError(ValueError):
    """Raised when the layout cannot be judged."""


def _layer(cell, layer):
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def regions(cell):
    """The N+ diffusions and the substrate ties outside the n-wells, flattened."""
    if _layer(cell, DIGISUB):
        raise LatchupError(f"{cell.name}: DigiSub regions are not handled")
    (x0, y0), (x1, y1) = cell.bounding_box()
    outside = gdstk.boolean(gdstk.rectangle((x0 - 1, y0 - 1), (x1 + 1, y1 + 1)),
                            _layer(cell, NWELL) + _layer(cell, PWELL_BLOCK), "not")
    activ, psd = _layer(cell, ACTIV), _layer(cell, PSD)
    ndiff = gdstk.boolean(gdstk.boolean(activ, psd + _layer(cell, NSD_BLOCK), "not"), outside, "and")
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and"), outside, "and")
    return ndiff, ties


def _out_of_reach(ndiff, ties, distance):
    grown = gdstk.offset(ties, distance, join="round", tolerance=RESOLUTION / 10)
    return gdstk.boolean(ndiff, grown, "not")


def reach(cell):
    """The largest distance, in um, from any part of an N+ diffusion to its nearest substrate tie, to within
    RESOLUTION; and the centre of the farthest part."""
    ndiff, ties = regions(cell)
    if not ndiff:
        raise LatchupError(f"{cell.name}: no N+ diffusion outside the n-wells")
    if not ties:
        raise LatchupError(f"{cell.name}: no substrate tie")
    (x0, y0), (x1, y1) = cell.bounding_box()
    near, far = 0.0, float(((x1 - x0) ** 2 + (y1 - y0) ** 2) ** 0.5) + 1.0
    spot = None
    while far - near > RESOLUTION:
        middle = (near + far) / 2
        left = _out_of_reach(ndiff, ties, middle)
        if left:
            near, spot = middle, left[0].bounding_box()
        else:
            far = middle
    if spot is None:
        return far, None
    (a, b), (c, d) = spot
    return far, ((a + c) / 2, (b + d) / 2)


def top_cell(path):
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises plain errors for missing and garbled files
        raise LatchupError(f"{path}: not read ({error})") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise LatchupError(f"{path}: {len(tops)} top cells, one needed")
    return tops[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--limit", type=float, default=LIMIT)
    args = parser.parse_args(argv)
    try:
        cell = top_cell(args.gds)
        distance, spot = reach(cell)
    except LatchupError as error:
        print(f"latch-up: cannot judge: {error}")
        return 2
    where = "" if spot is None else f", at ({spot[0]:.2f}, {spot[1]:.2f})"
    verdict = "within" if distance <= args.limit else "OVER"
    print(f"latch-up: {cell.name}: N+ diffusion up to {distance:.2f} um from a substrate tie{where}; "
          f"{verdict} the {args.limit:g} um of LU.b")
    return 0 if distance <= args.limit else 1


if __name__ == "__main__":
    sys.exit(main())
