#!/usr/bin/env python3
"""Counts latch-up tie distance (LU.b) and wide-metal spacing violations in a GDS."""

import argparse
import gzip
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"  # HEADER record that opens every GDS stream
GZIP_MAGIC = b"\x1f\x8b"

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = ("Activ", "pSD", "NWell", "Metal1")

TIE_REACH = 20.0  # um
CIRCLE_SIDES = 64

Limit = namedtuple("Limit", "width run space")  # um
METAL_LIMITS = (Limit(0.39, 1.0, 0.24), Limit(10.0, 10.0, 0.6))
WIDE_SPACE = {
    "wide_space_metal1": ("Metal1", (Limit(0.3, 1.0, 0.22), Limit(10.0, 10.0, 0.6))),
    "wide_space_metal2": ("Metal2", METAL_LIMITS),
    "wide_space_metal3": ("Metal3", METAL_LIMITS),
    "wide_space_metal4": ("Metal4", METAL_LIMITS),
    "wide_space_metal5": ("Metal5", METAL_LIMITS),
    "wide_space_topmetal2": ("TopMetal2", (Limit(5.0, 50.0, 5.0),)),
}
RULES = ("lu_b",) + tuple(WIDE_SPACE)


class RuleCheckError(Exception):
    pass


# READING
def load(path):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
        if head.startswith(GZIP_MAGIC):
            with gzip.open(path, "rb") as stream:
                head = stream.read(len(GDS_HEADER))
    except (OSError, EOFError) as error:
        raise RuleCheckError(f"{path}: {getattr(error, 'strerror', None) or error}") from error

    # Check the header first because KLayout guesses the format from the content and would
    # read any other format it knows.
    if head != GDS_HEADER:
        raise RuleCheckError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleCheckError(f"{path}: unreadable GDS ({error})") from error
    return layout


def top_cell(layout, name=None):
    if name is not None:
        if not layout.has_cell(name):
            raise RuleCheckError(f"no cell named {name}")
        return layout.cell(name)
    tops = layout.top_cells()
    if not tops:
        raise RuleCheckError("no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise RuleCheckError(f"{len(tops)} top cells ({names}), choose one with --top")
    return tops[0]


def read_layers(layout, top=None):
    cell = top_cell(layout, top)
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        if name in REQUIRED and region.is_empty():
            raise RuleCheckError(f"{name} {number}/{datatype} has no shapes in {cell.name}")
        regions[name] = region.merged()
    return regions


# LU.B
def far_from_ties(regions, dbu):
    outside = regions["Activ"] - regions["NWell"]
    ties = outside & regions["pSD"]
    nplus = outside - regions["pSD"]

    # The reach of the ties is their Minkowski sum with a 64-gon inscribed in a 20 um circle,
    # so distance is Euclidean from any point of a tie. The polygon falls short of the circle
    # by at most 20 um * (1 - cos(pi / 64)), about 24 nm, which errs on the side of a marker.
    radius = TIE_REACH / dbu
    circle = db.Polygon([
        db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle)))
        for angle in (2 * math.pi * step / CIRCLE_SIDES for step in range(CIRCLE_SIDES))
    ])
    return nplus - ties.minkowski_sum(circle)


# WIDE METAL SPACING
def too_close(metal, limits, dbu):
    markers = db.Region()
    for limit in limits:
        # The wide part is what survives an opening by half the width limit, so a line of
        # exactly that width drops out.
        half = round(limit.width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal

        # Space is measured square to a wide edge where another metal edge overlaps it, and
        # the overlap is the run. A neighbour with a jogged side is judged one straight edge at
        # a time. Shielding is off because the wide edges lie on metal edges that would hide
        # every neighbour. Metal behind a nearer feature is then measured too, which can add
        # to a marker but never remove one.
        pairs = wide.separation_check(
            metal,
            round(limit.space / dbu),
            metrics=db.Metrics.Projection,
            min_projection=round(limit.run / dbu) + 1,
            shielded=False,
            zero_distance_mode=db.Region.NeverIncludeZeroDistance,
        )
        markers += pairs.polygons()
    return markers.merged()


# CHECK
def boxes(region):
    return sorted((polygon.bbox() for polygon in region.each()),
                  key=lambda box: (box.left, box.bottom, box.right, box.top))


def measure(regions, dbu):
    markers = {"lu_b": boxes(far_from_ties(regions, dbu))}
    for rule, (layer, limits) in WIDE_SPACE.items():
        markers[rule] = boxes(too_close(regions[layer], limits, dbu))
    return markers


def check(layout, top=None):
    return measure(read_layers(layout, top), layout.dbu)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout = load(args.gds)
        regions = read_layers(layout, args.top)
    except RuleCheckError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2

    for layer, _ in WIDE_SPACE.values():
        if layer not in REQUIRED and regions[layer].is_empty():
            print(f"{layer}: not drawn", file=sys.stderr)

    markers = measure(regions, layout.dbu)
    for rule in RULES:
        if rule == "lu_b":
            what = f"N+ Activ farther than {TIE_REACH:g} um from a substrate tie"
        else:
            what = f"{WIDE_SPACE[rule][0]} too close to a wide line"
        for box in markers[rule]:
            box = box.to_dtype(layout.dbu)
            print(f"{rule}: {what} at ({box.left:.3f}, {box.bottom:.3f}) "
                  f"to ({box.right:.3f}, {box.top:.3f}) um", file=sys.stderr)

    for rule in RULES:
        print(f"rule_check.{rule} = {len(markers[rule])}")
    return 1 if any(markers.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
