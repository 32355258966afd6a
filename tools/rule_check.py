#!/usr/bin/env python3
# =============================================================================
#  rule_check.py                 LU.b and wide-metal spacing on a GDS
# =============================================================================

import argparse
import os
import re
import sys

import klayout.db as kdb

DEFAULT_LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

LAYER_NAMES = [
    "Activ.drawing", "nSD.block", "pSD.drawing", "NWell.drawing", "PWell.block",
    "DigiSub.drawing", "Metal1.drawing", "Metal2.drawing", "Metal3.drawing",
    "Metal4.drawing", "Metal5.drawing", "TopMetal2.drawing",
]

# Kit values, as in the KLayout deck's rule table
LATCHUP_DISTANCE = 20.0
LATCHUP_STEP     = 0.5

# (rule, layer, space, wider than, parallel run above)
SPACING_RULES = [
    ("M1.e",   "Metal1.drawing",    0.22,  0.30,  1.0),
    ("M1.f",   "Metal1.drawing",    0.60, 10.0,  10.0),
    ("M2.e",   "Metal2.drawing",    0.24,  0.39,  1.0),
    ("M2.f",   "Metal2.drawing",    0.60, 10.0,  10.0),
    ("M3.e",   "Metal3.drawing",    0.24,  0.39,  1.0),
    ("M3.f",   "Metal3.drawing",    0.60, 10.0,  10.0),
    ("M4.e",   "Metal4.drawing",    0.24,  0.39,  1.0),
    ("M4.f",   "Metal4.drawing",    0.60, 10.0,  10.0),
    ("M5.e",   "Metal5.drawing",    0.24,  0.39,  1.0),
    ("M5.f",   "Metal5.drawing",    0.60, 10.0,  10.0),
    ("TM2.bR", "TopMetal2.drawing", 5.0,   5.0,  50.0),
]


class RuleCheckError(Exception):
    pass


# -----------------------------------------------------------------------------
#  Layer map
# -----------------------------------------------------------------------------

def read_layer_map(path):
    """Layer name to (layer, datatype), from a KLayout .lyp or an EDI map."""
    if not os.path.isfile(path):
        raise RuleCheckError(f"layer map {path} not found")
    with open(path, errors="replace") as handle:
        text = handle.read()

    layers = {}
    if "<layer-properties" in text:
        for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
            name = re.search(r"<name>\s*([^<]+?)\s*</name>", block)
            source = re.search(r"<source>\s*(\d+)/(\d+)", block)
            if name and source:
                layers.setdefault(name.group(1), (int(source.group(1)), int(source.group(2))))
    else:
        # EDI map: name, purposes, layer, datatype
        for line in text.splitlines():
            fields = line.split()
            if len(fields) != 4 or line.startswith("#"):
                continue
            if not (fields[2].isdigit() and fields[3].isdigit()):
                continue
            for purpose in fields[1].split(","):
                key = f"{fields[0]}.{'drawing' if purpose == 'NET' else purpose.lower()}"
                layers.setdefault(key, (int(fields[2]), int(fields[3])))

    missing = [name for name in LAYER_NAMES if name not in layers]
    if missing:
        raise RuleCheckError(f"layer map {path} lacks {', '.join(missing)}")
    return layers


# -----------------------------------------------------------------------------
#  Layout
# -----------------------------------------------------------------------------

def read_layout(path, top_name):
    if not os.path.isfile(path):
        raise RuleCheckError(f"layout {path} not found")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleCheckError(f"layout {path} can't be read: {error}") from None

    if top_name:
        if not layout.has_cell(top_name):
            raise RuleCheckError(f"layout {path} has no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleCheckError(f"layout {path} has {len(tops)} top cells; name one with --top")
        top = tops[0]
    return layout, top


def region(layout, top, layers, name):
    layer, datatype = layers[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return kdb.Region()
    result = kdb.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


# -----------------------------------------------------------------------------
#  LU.b
# -----------------------------------------------------------------------------

def latchup_violations(layout, top, layers):
    """N+ areas in the P-well, and their pieces farther than 20 um from a tie."""
    shape = lambda name: region(layout, top, layers, name)
    active = shape("Activ.drawing")
    nwell = shape("NWell.drawing")

    # P-well, N+ and ties as the kit's deck derives them
    chip = kdb.Region(top.bbox())
    digisub = shape("DigiSub.drawing")
    digisub_ring = digisub - digisub.sized(-1)
    pwell = chip - shape("PWell.block") - nwell - digisub_ring
    nplus = (active - (shape("pSD.drawing") + shape("nSD.block"))) & pwell
    ties = (active & shape("pSD.drawing")) & pwell

    # Grow the ties in octagon steps, which approximates a circle
    step = int(round(LATCHUP_STEP / layout.dbu))
    reach = ties.dup()
    for _ in range(int(round(LATCHUP_DISTANCE / LATCHUP_STEP))):
        reach = reach.sized(step, step, 1)
    outside = nplus - reach
    return nplus.count(), ties.count(), outside.count()


# -----------------------------------------------------------------------------
#  Wide-metal spacing
# -----------------------------------------------------------------------------

def spacing_violations(layout, top, layers):
    """Edge pairs closer than the space beside a wide line, per rule."""
    found = {}
    wide_lines = 0
    for rule, name, space, width, run in SPACING_RULES:
        metal = region(layout, top, layers, name)
        half = int(round(width / 2 / layout.dbu))
        wide = metal.sized(-half).sized(half)
        wide_lines += wide.count()

        # Check the whole layer and keep a pair when either edge runs along a
        # wide part. A separation check against the wide part misses two wide
        # lines close together, since both of its inputs cover them.
        wide_edges = wide.edges()
        pairs = metal.space_check(
            int(round(space / layout.dbu)), False, kdb.Region.Euclidian, None,
            int(round(run / layout.dbu)) + 1, None)
        found[rule] = sum(1 for pair in pairs.each()
                          if not (kdb.Edges([pair.first, pair.second]) & wide_edges).is_empty())
    return wide_lines, found


# -----------------------------------------------------------------------------
#  Command line
# -----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only one)")
    parser.add_argument("--layers", default=DEFAULT_LAYERS,
                        help="KLayout .lyp or EDI layer map (default: the kit's sg13g2.lyp)")
    args = parser.parse_args(argv[1:])

    try:
        layers = read_layer_map(args.layers)
        layout, top = read_layout(args.gds, args.top)
        nplus, ties, latchup = latchup_violations(layout, top, layers)
        wide_lines, spacing = spacing_violations(layout, top, layers)
    except RuleCheckError as error:
        print(f"rule_check.py: {error}", file=sys.stderr)
        return 2

    print(f"top_cell = {top.name}")
    print(f"nplus_areas = {nplus}")
    print(f"substrate_ties = {ties}")
    print(f"wide_lines = {wide_lines}")
    for rule, count in spacing.items():
        if count:
            print(f"{rule}: {count} spacing violations")
    print(f"lub_violations = {latchup}")
    print(f"wide_space_violations = {sum(spacing.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
