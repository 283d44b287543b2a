# ============================================================================
# guard_ring.py                 substrate guard ring around the oscillator
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

import klayout.db as kdb

# ----------------------------------------------------------------------------
# SG13G2 layers
# ----------------------------------------------------------------------------

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL1_PIN  = (8, 2)
METAL1_TEXT = (8, 25)
METAL2      = (10, 0)
METAL2_PIN  = (10, 2)
METAL2_TEXT = (10, 25)
PSD         = (14, 0)
VIA1        = (19, 0)
VIA2        = (29, 0)
METAL3      = (30, 0)
METAL3_PIN  = (30, 2)
METAL3_TEXT = (30, 25)
NWELL       = (31, 0)
VIA3        = (49, 0)
METAL4      = (50, 0)
METAL4_PIN  = (50, 2)
METAL4_TEXT = (50, 25)
VIA4        = (66, 0)
METAL5      = (67, 0)
METAL5_PIN  = (67, 2)
METAL5_TEXT = (67, 25)
TOPVIA1     = (125, 0)
TOPMETAL1   = (126, 0)
TOPMETAL1_PIN  = (126, 2)
TOPMETAL1_TEXT = (126, 25)

CONTACT_REACH_UM = 3.0


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layout access
# ----------------------------------------------------------------------------

def _load(gds_path):
    path = Path(gds_path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read ({error})") from None
    return layout


def _top_cell(layout, top):
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"no cell named {top}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{len(tops)} top cells ({names}), name one with --top")
    return tops[0]


def _region(layout, top, layer, only=None):
    """Merged shapes of LAYER under TOP, or only those under each placement of ONLY."""
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    if only is None:
        region = kdb.Region(kdb.RecursiveShapeIterator(layout, top, index))
    else:
        # A selected cell would also pull in device cells that other blocks share,
        # so each placement of ONLY is flattened on its own.
        own = kdb.Region(kdb.RecursiveShapeIterator(layout, layout.cell(only), index))
        region = kdb.Region()
        if top.cell_index() == only:
            region = own
        placements = kdb.RecursiveInstanceIterator(layout, top)
        placements.targets = [only]
        for placement in placements.each():
            transform = placement.trans() * placement.current_inst_element().specific_trans()
            region += own.transformed(transform)
    region.merge()
    return region


def _labels(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [(shape.text_string, shape.text_pos)
            for shape in top.shapes(index).each() if shape.is_text()]


# ----------------------------------------------------------------------------
# Contact reach
# ----------------------------------------------------------------------------

def _uncovered_point(edge, centres, reach):
    """First point of edge farther than reach from every centre, or None."""
    p1 = (edge.p1.x, edge.p1.y)
    dx, dy = edge.p2.x - p1[0], edge.p2.y - p1[1]
    length2 = dx * dx + dy * dy
    intervals = []
    for cx, cy in centres:
        fx, fy = p1[0] - cx, p1[1] - cy
        b = fx * dx + fy * dy
        c = fx * fx + fy * fy - reach * reach
        discriminant = b * b - length2 * c
        if discriminant < 0:
            continue
        root = math.sqrt(discriminant)
        start, stop = (-b - root) / length2, (-b + root) / length2
        if stop >= 0 and start <= 1:
            intervals.append((max(start, 0.0), min(stop, 1.0)))

    reached = 0.0
    for start, stop in sorted(intervals):
        if start > reached:
            break
        reached = max(reached, stop)
    if reached >= 1.0:
        return None
    return kdb.DPoint(p1[0] + reached * dx, p1[1] + reached * dy)


# ----------------------------------------------------------------------------
# Rule
# ----------------------------------------------------------------------------

def check(gds_path, top=None, cell="quad_ring", net="VSS"):
    violations, _ = _evaluate(gds_path, top, cell, net)
    return violations


def _evaluate(gds_path, top, cell, net):
    layout = _load(gds_path)
    top_cell = _top_cell(layout, top)
    dbu = layout.dbu

    def um(point):
        return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"

    ring_cell = layout.cell(cell)
    if ring_cell is None:
        raise RuleError(f"no cell named {cell}")
    if ring_cell.cell_index() not in (top_cell.cell_index(), *top_cell.called_cells()):
        raise RuleError(f"no instance of {cell} under {top_cell.name}")

    # oscillator devices
    ring_index = ring_cell.cell_index()
    gates = (_region(layout, top_cell, GATPOLY, ring_index)
             & _region(layout, top_cell, ACTIV, ring_index))
    gates.merge()
    if gates.is_empty():
        raise RuleError(f"{cell} holds no MOS gate (GatPoly over Activ)")

    # closed p+ substrate rings
    substrate = (_region(layout, top_cell, ACTIV, None)
                 & _region(layout, top_cell, PSD, None)) - _region(layout, top_cell, NWELL, None)
    substrate.merge()

    violations = []
    guard_rings = []
    enclosed = kdb.Region()
    for polygon in substrate.each():
        holes = [kdb.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]
        used = [hole for hole in holes if not gates.inside(kdb.Region(hole)).is_empty()]
        if used:
            guard_rings.append((polygon, used))
            for hole in used:
                enclosed.insert(hole)

    outside = gates.not_inside(enclosed)
    for gate in outside.each():
        violations.append(f"device at {um(gate.bbox().center())} is not inside a closed "
                          f"substrate ring")
    if not guard_rings:
        return violations, gates.count()

    # conductors from contact to label
    contacts = _region(layout, top_cell, CONT, None)
    metal1 = _region(layout, top_cell, METAL1, None) + _region(layout, top_cell, METAL1_PIN, None)
    metal2 = _region(layout, top_cell, METAL2, None) + _region(layout, top_cell, METAL2_PIN, None)
    metal3 = _region(layout, top_cell, METAL3, None) + _region(layout, top_cell, METAL3_PIN, None)
    metal4 = _region(layout, top_cell, METAL4, None) + _region(layout, top_cell, METAL4_PIN, None)
    metal5 = _region(layout, top_cell, METAL5, None) + _region(layout, top_cell, METAL5_PIN, None)
    top_metal = _region(layout, top_cell, TOPMETAL1, None) + _region(layout, top_cell, TOPMETAL1_PIN, None)
    metals = [metal1, metal2, metal3, metal4, metal5, top_metal]
    for region in metals:
        region.merge()
    vias = [_region(layout, top_cell, layer, None) for layer in (VIA1, VIA2, VIA3, VIA4, TOPVIA1)]
    labels = [_labels(layout, top_cell, layer)
              for layer in (METAL1_TEXT, METAL2_TEXT, METAL3_TEXT, METAL4_TEXT, METAL5_TEXT, TOPMETAL1_TEXT)]

    reach = CONTACT_REACH_UM / dbu
    for polygon, holes in guard_rings:
        where = um(polygon.bbox().p1)
        ring = kdb.Region(polygon)

        # contacts and their Metal1
        on_ring = contacts.inside(ring)
        bare = on_ring.not_inside(metal1)
        if not bare.is_empty():
            violations.append(f"ring at {where}: {bare.count()} contacts without Metal1, "
                              f"first at {um(next(bare.each()).bbox().center())}")
        covered = on_ring.inside(metal1)
        if covered.is_empty():
            violations.append(f"ring at {where}: no contact with Metal1 on the ring")
            continue

        # Every point of the inner edge must lie within 3.0 um (Euclidean) of the
        # centre of a ring contact that Metal1 covers.
        centres = [(shape.bbox().center().x, shape.bbox().center().y)
                   for shape in covered.each()]
        for hole in holes:
            for edge in hole.each_edge():
                point = _uncovered_point(edge, centres, reach)
                if point is not None:
                    violations.append(f"ring at {where}: inner edge at {um(point)} is more "
                                      f"than {CONTACT_REACH_UM} um from a contact")
                    break

        # net tie traced with Region interactions, repeated until no metal grows
        tied = [metals[0].interacting(covered)] + [kdb.Region() for _ in metals[1:]]
        size = -1
        while size != sum(region.area() for region in tied):
            size = sum(region.area() for region in tied)
            for level, via in enumerate(vias):
                tied[level + 1] += metals[level + 1].interacting(via.interacting(tied[level]))
            for level, via in reversed(list(enumerate(vias))):
                tied[level] += metals[level].interacting(via.interacting(tied[level + 1]))
            for region in tied:
                region.merge()

        names = set()
        for region, found in zip(tied, labels):
            for text, position in found:
                probe = kdb.Region(kdb.Box(position, position).enlarged(1, 1))
                if not region.interacting(probe).is_empty():
                    names.add(text)
        if net not in names:
            found = ", ".join(sorted(names)) or "none"
            violations.append(f"ring at {where}: not tied to {net} (labels on its metal: {found})")

    return violations, gates.count()


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mastro.rules.guard_ring")
    parser.add_argument("gds")
    parser.add_argument("--top")
    parser.add_argument("--cell", default="quad_ring")
    parser.add_argument("--net", default="VSS")
    args = parser.parse_args(argv)

    try:
        violations, devices = _evaluate(args.gds, args.top, args.cell, args.net)
    except RuleError as error:
        print(f"guard ring: ERROR {error}")
        return 2

    if violations:
        for violation in violations:
            print(f"guard ring: FAIL {violation}")
        return 1
    print(f"guard ring: pass ({devices} devices inside)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
