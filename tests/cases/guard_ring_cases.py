# ----------------------------------------------------------------------------
# guard_ring_cases.py   writes the guard-ring check's test layouts
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db

GENERATOR = "tests/cases/guard_ring_cases.py"

DIFF  = (65, 20)
TAP   = (65, 44)
NWELL = (64, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
LICON = (66, 44)
LI    = (67, 20)

SEGMENT = 0.92
CONTACT = 0.17
GAP     = 0.27     # smallest tap spacing the kit draws (difftap.3)


# ============================================================================
# Drawing
# ============================================================================

def box(cell, layout, layer, x0, y0, x1, y1):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))


def segment(cell, layout, kind, x, y, contact=True):
    box(cell, layout, TAP, x, y, x + SEGMENT, y + SEGMENT)
    box(cell, layout, PSDM if kind == "psub" else NSDM, x, y, x + SEGMENT, y + SEGMENT)
    box(cell, layout, LI, x, y, x + SEGMENT, y + SEGMENT)
    if contact:
        middle = (SEGMENT - CONTACT) / 2
        box(cell, layout, LICON, x + middle, y + middle, x + middle + CONTACT, y + middle + CONTACT)


def ring(cell, layout, kind, count, skip=(), contacts_on=None):
    """A square ring of count segments a side; skip lists segments left out."""
    places = []
    for step in range(count):
        places += [(step, 0), (step, count - 1)]
    for step in range(1, count - 1):
        places += [(0, step), (count - 1, step)]
    for place in places:
        if place in skip:
            continue
        contact = contacts_on is None or contacts_on(place)
        segment(cell, layout, kind, place[0] * SEGMENT, place[1] * SEGMENT, contact)
    if kind == "nwell":
        size = count * SEGMENT
        box(cell, layout, NWELL, -0.34, -0.34, size + 0.34, size + 0.34)


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell(name)
    return layout, top


def core(layout, name, x, y):
    cell = layout.create_cell(name)
    box(cell, layout, DIFF, 0, 0, 3.0, 2.0)
    return db.DCellInstArray(cell.cell_index(), db.DTrans(x, y))


def save(layout, folder, name, cells):
    path = os.path.join(folder, f"{name}.gds")
    options = db.SaveLayoutOptions()
    options.gds2_libname = GENERATOR
    layout.write(path, options)
    manifests = os.path.join(folder, name)
    os.makedirs(manifests, exist_ok=True)
    for cell, kind in cells:
        with open(os.path.join(manifests, f"{cell}.tcl"), "w") as handle:
            handle.write(f"name {cell}\nring {kind}\n")


# ============================================================================
# Cases
# ============================================================================

def whole(folder, name="whole", kind="psub", manifest_kind=None, **ring_options):
    layout, top = new_layout(name)
    ring(top, layout, kind, 8, **ring_options)
    top.insert(core(layout, f"{name}_core", 2.2, 2.6))
    manifest_kind = manifest_kind or kind
    save(layout, folder, name, [(name, manifest_kind), (f"{name}_core", manifest_kind)])


def main(folder):
    os.makedirs(folder, exist_ok=True)

    # A whole ring of each kind, around a core placed in it
    whole(folder, "whole")
    whole(folder, "whole_nwell", kind="nwell")

    # One gap of the smallest drawable size in the bottom side
    layout, top = new_layout("gap")
    ring(top, layout, "psub", 8, skip=[(3, 0)])
    left = 3 * SEGMENT
    for layer in (TAP, PSDM, LI):
        box(top, layout, layer, left, 0, left + (SEGMENT - GAP) / 2, SEGMENT)
        box(top, layout, layer, left + (SEGMENT + GAP) / 2, 0, left + SEGMENT, SEGMENT)
    top.insert(core(layout, "gap_core", 2.2, 2.6))
    save(layout, folder, "gap", [("gap", "psub"), ("gap_core", "psub")])

    # One segment short, at a corner
    layout, top = new_layout("short")
    ring(top, layout, "psub", 8, skip=[(7, 7)])
    top.insert(core(layout, "short_core", 2.2, 2.6))
    save(layout, folder, "short", [("short", "psub"), ("short_core", "psub")])

    # A psub ring where the manifest asks for nwell
    whole(folder, "wrong_kind", kind="psub", manifest_kind="nwell")

    # A second diffusion outside the ring
    layout, top = new_layout("outside")
    ring(top, layout, "psub", 8)
    top.insert(core(layout, "outside_core", 2.2, 2.6))
    box(top, layout, DIFF, 9.0, 2.0, 10.0, 3.0)
    save(layout, folder, "outside", [("outside", "psub")])

    # A closed ring with contacts on its bottom side only
    whole(folder, "bare", contacts_on=lambda place: place[1] == 0)

    # Contacts at the corners and at most four segments (3.68 um) apart, and
    # then five (4.6 um) apart, either side of the check's 4 um
    whole(folder, "sparse_four", contacts_on=lambda place: set(place) <= {0, 4, 7})
    whole(folder, "sparse_five", contacts_on=lambda place: set(place) <= {0, 5, 7})

    # A file that is no GDS
    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(b"written by " + GENERATOR.encode() + b": not a GDS stream\n" * 8)


if __name__ == "__main__":
    main(sys.argv[1])
