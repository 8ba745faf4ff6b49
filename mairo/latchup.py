"""Parts of a drawn cell's N+ active in the substrate that lie farther than 20 um from every
substrate tie.

The kit's layout rule LU.b asks that no portion of N+ Activ inside PWell lie more than 20 um from
a pSD-PWell tie. The kit's DRC deck, as the sign-off runs it, grows the ties by 20 um and flags
only an N+ active that none of them touches, so an active tied within reach at one end passes
there however far its other parts lie. This measures every part: the ties are grown by a disc
of 20 um, drawn as an inscribed polygon of 64 sides (so at most 0.025 um short of the disc, and
stricter than the rule by no more than that), and what is left of the N+ active is out of
reach. Layers are the kit's: PWell is the cell's box less NWell and the PWell block, N+ active
is Activ less pSD and the nSD block, a tie is Activ under pSD in PWell."""

import math
from pathlib import Path

import klayout.db as db

REACH = 20.0
SIDES = 64
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)


class LatchupError(ValueError):
    pass


def far_parts(gds, reach=REACH):
    """The boxes in um around each part of N+ active in the substrate of gds's one top cell
    that lies farther than reach from every substrate tie."""
    path = Path(gds)
    if not path.is_file():
        raise LatchupError(f"{path} is missing")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LatchupError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    activ = region(ACTIV)
    if activ.is_empty():
        raise LatchupError(f"{path} draws no Activ")
    pwell = db.Region(top.bbox().enlarged(1, 1)) - region(NWELL) - region(PWELL_BLOCK)
    n_active = (activ - region(PSD) - region(NSD_BLOCK)) & pwell
    ties = activ & region(PSD) & pwell
    radius = reach / layout.dbu
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])
    reached = ties.minkowski_sum(disc)
    return [part.bbox().to_dtype(layout.dbu) for part in (n_active - reached).each_merged()]

