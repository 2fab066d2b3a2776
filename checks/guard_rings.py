# ----------------------------------------------------------------------------
# guard_rings.py   every analog cell sits inside its guard ring
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys

import klayout.db as db

# ============================================================================
# Layers
# ============================================================================
# sky130 GDS numbers: device diffusion, poly, MIM plate, tap diffusion,
# n-well, the two source-drain implants and the contacts to local
# interconnect. A ring must surround a cell's diffusion, poly and MIM plates.

DIFF    = (65, 20)
POLY    = (66, 20)
CAPM    = (89, 44)
TAP     = (65, 44)
NWELL   = (64, 20)
NSDM    = (93, 44)
PSDM    = (94, 20)
LICON   = (66, 44)
LI      = (67, 20)

KINDS = ("psub", "nwell")

# A ring must carry a contact within this distance of every point, so no
# stretch of it longer than twice this goes without one.
CONTACT_REACH_UM = 2.0


class InputError(Exception):
    pass


# ============================================================================
# Inputs
# ============================================================================

def read_layout(paths):
    layout = db.Layout()
    for path in paths:
        if not os.path.isfile(path):
            raise InputError(f"GDS {path} is missing")
        try:
            layout.read(path)
        except Exception as error:
            raise InputError(f"GDS {path} cannot be read: {error}")
    if not layout.top_cells():
        raise InputError("the GDS holds no cell")
    return layout


def read_manifests(folder):
    if not os.path.isdir(folder):
        raise InputError(f"manifest folder {folder} is missing")
    names = sorted(name for name in os.listdir(folder) if name.endswith(".tcl"))
    if not names:
        raise InputError(f"manifest folder {folder} holds no manifest")
    manifests = []
    for name in names:
        path = os.path.join(folder, name)
        fields = {}
        with open(path) as handle:
            for line in handle:
                line = line.strip()
                if not line:
                    continue
                match = re.fullmatch(r"(name|ring)\s+(\S+)", line)
                if not match:
                    raise InputError(f"manifest {path}: cannot read line '{line}'")
                fields[match.group(1)] = match.group(2)
        if "name" not in fields or "ring" not in fields:
            raise InputError(f"manifest {path}: needs a name and a ring line")
        if fields["ring"] not in KINDS:
            raise InputError(f"manifest {path}: unknown ring kind '{fields['ring']}', "
                             f"expected {' or '.join(KINDS)}")
        manifests.append((fields["name"], fields["ring"]))
    return manifests


# ============================================================================
# Geometry
# ============================================================================

# Shapes that touch at a corner only stay apart, since a ring closed by a
# corner touch is open.
def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.min_coherence = True
    result.merge()
    return result


def placements(layout, top, target, trans=None):
    """Every placement of target inside top, as a transformation into top."""
    trans = trans or db.ICplxTrans()
    if top.cell_index() == target.cell_index():
        return [trans]
    found = []
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index)
        for element in instance.cell_inst.each_cplx_trans():
            found += placements(layout, child, target, trans * element)
    return found


def ring_taps(layout, top, kind):
    taps = region(layout, top, TAP)
    wells = region(layout, top, NWELL)
    if kind == "psub":
        found = (taps & region(layout, top, PSDM)) - wells
    else:
        found = (taps & region(layout, top, NSDM)) & wells
    found.min_coherence = True
    found.merge()
    return found


def surrounding_ring(layout, top, kind, content):
    """A closed tap ring of the kind around all of the content, or a reason."""
    taps = ring_taps(layout, top, kind)
    contacts = region(layout, top, LICON) & region(layout, top, LI)
    reach = int(round(CONTACT_REACH_UM / layout.dbu))
    for polygon in taps.each():
        if polygon.holes() == 0:
            continue
        ring = db.Region(polygon)
        inside = db.Region(db.Polygon(list(polygon.each_point_hull()))) - ring
        if not (content - inside).is_empty():
            continue
        bare = ring - (contacts & ring).sized(reach)
        if not bare.is_empty():
            return None, f"{kind} ring has a stretch of over {2 * CONTACT_REACH_UM:g} um without a contact"
        return ring, None
    return None, f"guard ring missing: no closed {kind} tap ring around its content"


# ============================================================================
# Check
# ============================================================================

def check_cell(layout, name, kind):
    cell = layout.cell(name)
    if cell is None:
        return False, f"{name}: FAIL the GDS has no cell {name}"
    own = region(layout, cell, DIFF) + region(layout, cell, POLY) + region(layout, cell, CAPM)
    own.merge()
    contexts = []
    for top in layout.top_cells():
        for trans in placements(layout, top, cell):
            contexts.append((top, trans))
    if own.is_empty():
        return False, f"{name}: FAIL the cell has no diffusion, poly or MIM plate for a ring to surround"
    for top, trans in contexts:
        ring, reason = surrounding_ring(layout, top, kind, own.transformed(trans))
        if ring is None:
            where = "" if top.name == name else f" in {top.name}"
            return False, f"{name}: FAIL {reason}{where}"
    return True, f"{name}: pass, {kind} ring"


def main(arguments):
    parser = argparse.ArgumentParser(prog="guard_rings.py")
    parser.add_argument("--gds", action="append", required=True, help="GDS file, repeatable")
    parser.add_argument("--manifests", required=True, help="folder of CELL.tcl manifests")
    options = parser.parse_args(arguments)
    try:
        layout = read_layout(options.gds)
        manifests = read_manifests(options.manifests)
    except InputError as error:
        print(f"guard rings: {error}")
        print("guard rings: 0 passed, 1 failed")
        return 2

    passed = 0
    failed = 0
    for name, kind in manifests:
        good, line = check_cell(layout, name, kind)
        print(line)
        if good:
            passed += 1
        else:
            failed += 1
    print(f"guard rings: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
