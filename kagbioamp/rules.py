from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import klayout.db as db

from . import waveform
from .waveform import WaveformError

# SG13G2 LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD:block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Every drawn block of the IP holds transistors wired on Metal1.
REQUIRED = ("Activ", "GatPoly", "Metal1")

LATCHUP_DISTANCE = 20.0  # um, LU.b
CIRCLE_POINTS = 256  # inscribed, so a 20 um radius falls short by 1.5 nm at most
SEARCH = 5.0  # um beyond a spacing bound


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float  # um, judged where the line is wider
    run: float  # um, judged where the parallel run is longer
    space: float  # um, least space


SPACING_RULES = [
    SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *(
        rule
        for level in range(2, 6)
        for rule in (
            SpacingRule(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
            SpacingRule(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6),
        )
    ),
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(WaveformError):
    pass


@dataclass
class Result:
    rule: str
    margin: float | None  # um, None when nothing is judged
    violated: bool
    detail: str


def load(path) -> tuple[db.Layout, db.Cell]:
    path = Path(path)
    if path.is_dir():
        raise RuleError(f"{path}: is a folder, not a layout")
    if not path.is_file():
        raise RuleError(f"{path}: file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise RuleError(f"{path}: cannot read: {exc}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected exactly one")
    return layout, tops[0]


def region(layout: db.Layout, top: db.Cell, name: str) -> db.Region:
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def location(box: db.Box, dbu: float) -> str:
    center = box.center()
    return f"at ({center.x * dbu:.3f}, {center.y * dbu:.3f})"


# LU.B

def circle(radius: int) -> db.Polygon:
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])


def uncovered(nplus: db.Region, ties: db.Region, radius: int) -> db.Region:
    return nplus - ties.minkowski_sum(circle(radius))


def latchup(layout: db.Layout, top: db.Cell) -> Result:
    dbu = layout.dbu
    layers = {name: region(layout, top, name) for name in LAYERS}

    # Source and drain are the injecting junctions, so the channel under
    # GatPoly is left out of N+. A tie counts only where it holds a contact,
    # because an open p+ island ties nothing.
    wells = layers["NWell"] + layers["PWell:block"]
    activ = layers["Activ"] - wells - layers["GatPoly"]
    nplus = activ - layers["pSD"] - layers["nSD:block"]
    pplus = activ & layers["pSD"]
    ties = pplus.interacting(layers["Cont"])
    ties.merge()

    if nplus.is_empty():
        return Result("LU.b", None, False, "nothing to judge: no N+ Activ outside a well")
    if ties.is_empty():
        return Result("LU.b", None, True,
                      "no substrate tie (contacted p+ Activ outside NWell) for the N+ Activ "
                      + location(nplus.bbox(), dbu))

    # smallest covering radius
    bound = round(LATCHUP_DISTANCE / dbu)
    low, high = 0, bound
    if not uncovered(nplus, ties, bound).is_empty():
        extent = nplus.bbox() + ties.bbox()
        low, high = bound, math.ceil(math.hypot(extent.width(), extent.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    distance = high * dbu
    farthest = uncovered(nplus, ties, low) if low else nplus
    farthest = location(next(farthest.each()).bbox(), dbu)
    return Result("LU.b", LATCHUP_DISTANCE - distance, high > bound,
                  f"largest distance from N+ Activ to a substrate tie {distance:.3f} um {farthest}")


# WIDE-LINE SPACING

def spacing(layout: db.Layout, top: db.Cell, rule: SpacingRule) -> Result:
    dbu = layout.dbu
    metal = region(layout, top, rule.layer)
    metal.merge()
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return Result(rule.name, None, False,
                      f"nothing to judge: no {rule.layer} wider than {rule.width:g} um")

    # Only the true outline of a wide part is judged, not the cut where it
    # narrows into a thinner line.
    outline = wide.edges() & metal.edges()
    window = round((rule.space + SEARCH) / dbu)
    run = round(rule.run / dbu) + 1
    pairs = outline.separation_check(metal.edges(), window, False, db.Metrics.Projection, None, run, None)
    where = f"beside {rule.layer} wider than {rule.width:g} um over a run above {rule.run:g} um"
    if pairs.is_empty():
        return Result(rule.name, None, False,
                      f"nothing to judge: no space under {rule.space + SEARCH:g} um {where}")

    worst = min(pairs.each(), key=lambda pair: pair.distance())
    space = worst.distance() * dbu
    return Result(rule.name, space - rule.space, worst.distance() < round(rule.space / dbu),
                  f"smallest space {space:.3f} um {where} {location(worst.bbox(), dbu)}")


# COMMAND LINE
PROG = "kagbioamp.rules"


def check(path) -> list[Result]:
    layout, top = load(path)
    empty = [name for name in REQUIRED if region(layout, top, name).is_empty()]
    if empty:
        raise RuleError(f"{path}: no shapes on {', '.join(empty)}, which every drawn block needs")
    return [latchup(layout, top)] + [spacing(layout, top, rule) for rule in SPACING_RULES]


def check_files(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m kagbioamp.rules",
        description="Worst margins of LU.b and of the wide-line spacing rules, in um (positive is met).",
    )
    parser.add_argument("layouts", nargs="+", help="GDS or OASIS files, one top cell each")
    args = parser.parse_args(argv)

    status = 0
    for path in args.layouts:
        try:
            results = check(path)
        except RuleError as exc:
            print(waveform.message(PROG, exc), file=sys.stderr)
            status = 1
            continue
        for result in results:
            margin = "-" if result.margin is None else f"{result.margin:.3f}"
            verdict = "VIOLATED" if result.violated else ("met" if result.margin is not None else "none")
            print(f"{path}  {result.rule:<6}  {margin:>8}  {verdict:<8}  {result.detail}")
            if result.violated:
                status = 1
    return status


def main(argv: Sequence[str] | None = None) -> int:
    return waveform.run(PROG, check_files, argv)


if __name__ == "__main__":
    sys.exit(main())
