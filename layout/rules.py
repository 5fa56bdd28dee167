# Our own check of LU.b and the wide-line space rules on a drawn cell
import argparse
import math
import sys
from pathlib import Path

import numpy as np
import klayout.db as db

# The layer numbers are our own copy of the kit's layer map, not the drawing code's,
# so that a slip there does not pass into the check.
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_RULE = "LU.b"
TIE_LIMIT = 20.0

# rule, layer, width above, run above, least space (um)
SPACE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for level in range(2, 6):
    SPACE_RULES += [
        (f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
        (f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6),
    ]
SPACE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# farthest-point search, in database units
TOLERANCE = 0.5
ROUNDS = 200
MAX_CELLS = 1_000_000

CHUNK = 256


class CheckError(Exception):
    pass


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
        raise CheckError(f"no cell {cell_name} in {path} (cells: {names})")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def segments(edges):
    rows = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in edges.each()]
    return np.array(rows, dtype=float).reshape(-1, 4)


# LU.b

def tie_distance(points, ties):
    """Distance from each point to the nearest tie edge; every point lies outside the ties."""
    start = ties[:, 0:2]
    step = ties[:, 2:4] - start
    length2 = np.einsum("ij,ij->i", step, step)
    best = np.empty(len(points))
    for first in range(0, len(points), CHUNK):
        chunk = points[first:first + CHUNK]
        offset = chunk[:, None, :] - start[None, :, :]
        t = np.clip(np.einsum("kij,ij->ki", offset, step) / length2, 0.0, 1.0)
        gap = offset - t[:, :, None] * step[None, :, :]
        best[first:first + CHUNK] = np.sqrt(np.einsum("kij,kij->ki", gap, gap).min(axis=1))
    return best


def trapezoids(area):
    """Each piece as bottom y, top y and the x of its four corners."""
    pieces = []
    for polygon in area.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            points = [(p.x, p.y) for p in piece.each_point()]
            low = min(y for _, y in points)
            high = max(y for _, y in points)
            bottom = [x for x, y in points if y == low]
            top = [x for x, y in points if y == high]
            pieces.append((low, high, min(bottom), max(bottom), min(top), max(top)))
    return np.array(pieces, dtype=float).reshape(-1, 6)


def place(pieces, index, u, v):
    low, high, bottom_left, bottom_right, top_left, top_right = pieces[index].T
    left = bottom_left + v * (top_left - bottom_left)
    right = bottom_right + v * (top_right - bottom_right)
    return np.stack([left + u * (right - left), low + v * (high - low)], axis=1)


def farthest_point(pieces, ties, start_points):
    """Largest distance from any point of the pieces to the ties, by branch and bound.

    A cell of a piece can hold no point farther than the distance at its centre
    plus the distance from the centre to its farthest corner, because the
    distance to a set changes no faster than the point moves."""
    distances = tie_distance(start_points, ties)
    worst = int(np.argmax(distances))
    best, where = distances[worst], start_points[worst]

    count = len(pieces)
    index = np.arange(count)
    u0, u1 = np.zeros(count), np.ones(count)
    v0, v1 = np.zeros(count), np.ones(count)
    for _ in range(ROUNDS):
        if not len(index):
            return best, where
        if len(index) > MAX_CELLS:
            break
        centre = place(pieces, index, (u0 + u1) / 2, (v0 + v1) / 2)
        reach = np.zeros(len(index))
        for u, v in ((u0, v0), (u1, v0), (u0, v1), (u1, v1)):
            reach = np.maximum(reach, np.hypot(*(place(pieces, index, u, v) - centre).T))
        distances = tie_distance(centre, ties)
        worst = int(np.argmax(distances))
        if distances[worst] > best:
            best, where = distances[worst], centre[worst]

        open_cells = distances + reach > best + TOLERANCE
        index, u0, u1, v0, v1 = (a[open_cells] for a in (index, u0, u1, v0, v1))
        corners = [place(pieces, index, u, v) for u, v in ((u0, v0), (u1, v0), (u0, v1))]
        split_u = np.hypot(*(corners[1] - corners[0]).T) >= np.hypot(*(corners[2] - corners[0]).T)
        u_middle, v_middle = (u0 + u1) / 2, (v0 + v1) / 2
        index = np.concatenate([index, index])
        u0, u1 = (np.concatenate([u0, np.where(split_u, u_middle, u0)]),
                  np.concatenate([np.where(split_u, u_middle, u1), u1]))
        v0, v1 = (np.concatenate([v0, np.where(split_u, v0, v_middle)]),
                  np.concatenate([np.where(split_u, v1, v_middle), v1]))
    raise CheckError(f"the search for the farthest N+ point did not close ({len(index)} cells open)")


def check_ties(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    off_substrate = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    psd = region(layout, cell, PSD)

    n_plus = activ - psd - region(layout, cell, NSD_BLOCK) - off_substrate
    ties = (activ & psd) - off_substrate
    ties = ties.interacting(region(layout, cell, CONT))

    if n_plus.is_empty():
        return TIE_RULE, None, TIE_LIMIT, True, "no N+ area"
    if ties.is_empty():
        return TIE_RULE, None, TIE_LIMIT, False, "no contacted substrate tie"

    vertices = np.array([(p.x, p.y) for polygon in n_plus.each() for p in polygon.each_point_hull()],
                        dtype=float)
    distance, (x, y) = farthest_point(trapezoids(n_plus), segments(ties.edges()), vertices)
    distance *= dbu
    return TIE_RULE, distance, TIE_LIMIT, distance <= TIE_LIMIT + 1e-9, f"at {x * dbu:.3f} {y * dbu:.3f}"


# wide-line spacing

def wide_part(metal, width_dbu):
    # Open at double resolution, so that a line of exactly the threshold width
    # vanishes and one a grid step wider stays.
    double = metal.transformed(db.ICplxTrans(2.0))
    return double.sized(-width_dbu).sized(width_dbu).transformed(db.ICplxTrans(0.5))


def smallest_space(wide_edges, metal_edges, run):
    """Smallest space from a wide edge to a facing metal edge over a run above `run`.

    Edges run with the metal on their right. Pairs are not shielded: a shape
    between two facing edges is itself closer to each of them."""
    start, end = wide_edges[:, 0:2], wide_edges[:, 2:4]
    length = np.hypot(*(end - start).T)
    along = (end - start) / length[:, None]
    outward = np.stack([-along[:, 1], along[:, 0]], axis=1)

    other_start, other_end = metal_edges[:, 0:2], metal_edges[:, 2:4]
    other_along = (other_end - other_start) / np.hypot(*(other_end - other_start).T)[:, None]

    best, where = math.inf, None
    for first in range(0, len(start), CHUNK):
        rows = slice(first, first + CHUNK)
        facing = along[rows] @ other_along.T < -1 + 1e-9
        to_start = other_start[None, :, :] - start[rows, None, :]
        to_end = other_end[None, :, :] - start[rows, None, :]
        space = np.einsum("kij,kj->ki", to_start, outward[rows])
        a = np.einsum("kij,kj->ki", to_start, along[rows])
        b = np.einsum("kij,kj->ki", to_end, along[rows])
        low = np.maximum(np.minimum(a, b), 0.0)
        high = np.minimum(np.maximum(a, b), length[rows, None])
        valid = facing & (space > 0.5) & (high - low > run + 1e-6)
        if not valid.any():
            continue
        candidates = np.where(valid, space, math.inf)
        k, i = np.unravel_index(np.argmin(candidates), candidates.shape)
        if candidates[k, i] < best:
            best = candidates[k, i]
            middle = start[first + k] + along[first + k] * (low[k, i] + high[k, i]) / 2
            where = middle + outward[first + k] * best / 2
    return best, where


def check_space(layout, cell, rule, layer, width, run, limit):
    metal = region(layout, cell, METALS[layer])
    if metal.is_empty():
        return rule, None, limit, True, f"no {layer}"
    wide = wide_part(metal, round(width / layout.dbu))
    if wide.is_empty():
        return rule, None, limit, True, f"no line wider than {width:g} um"

    dbu = layout.dbu
    wide_edges = segments(wide.edges() & metal.edges())
    space, where = smallest_space(wide_edges, segments(metal.edges()), run / dbu)
    if where is None:
        return rule, None, limit, True, f"no facing run above {run:g} um"
    space *= dbu
    return rule, space, limit, space >= limit - 1e-9, f"at {where[0] * dbu:.3f} {where[1] * dbu:.3f}"


def measure(path, cell_name):
    layout, cell = load(path, cell_name)
    layers = [ACTIV] + list(METALS.values())
    if all(region(layout, cell, layer).is_empty() for layer in layers):
        raise CheckError(f"cell {cell_name} has no Activ and no metal to measure")

    results = [check_ties(layout, cell)]
    results += [check_space(layout, cell, *rule) for rule in SPACE_RULES]
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line space rules on a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="punbuf")
    args = parser.parse_args(argv)

    try:
        results = measure(args.gds, args.cell)
    except CheckError as error:
        print(f"rules: {error}", file=sys.stderr)
        print("rules FAIL")
        return 2

    for rule, value, limit, passed, note in results:
        shown = "none" if value is None else f"{value:.3f}"
        print(f"{rule} {shown} {limit:.3f} {'PASS' if passed else 'FAIL'} {note}")
    passed = all(result[3] for result in results)
    print(f"rules {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
