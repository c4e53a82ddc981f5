"""plot: the layout pictures of the docs, rendered from the drawn GDS with KLayout in batch.

    klayout -zz -r layout/plot.py        (or: $PYTHON_EXE layout/plot.py, from the repo root)

reads   build/layout/rt_col.gds   (python3 layout/rt_col.py; rt_cell, rt_sa, rt_repcell inside)
        build/layout/rt_cell.gds  (python3 layout/rt_cell.py)
writes  doc/rt_col.png            the read column whole, about 800 px on its long side
        doc/rt_cell.png           the bit cell alone, about 800 px on its long side

Colours and fills are the kit's layer table, $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp,
on KLayout's black background, for which that table is made (its hvtp fill and label colours
are white or pale). All levels of the hierarchy are drawn. The implant layers (nsdm, psdm, npc,
hvtp) are hidden: their stipples hide the devices and wiring and add little to a picture. The
column hides its net labels (at 800 px they only overlap), the cell shows them in KLayout's
fixed-size font. A missing GDS, cell or layer table is an error, not a skip.
"""

import os
import sys

try:                                   # inside klayout -r: the built-in module
    import pya as db
    import pya as lay
except ImportError:                    # plain Python with the klayout package ($PYTHON_EXE)
    import klayout.db as db
    import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__))) if "__file__" in globals() \
    else os.getcwd()
LONG_SIDE = 800                        # px on the picture's long side
MARGIN = 0.03                          # blank border, a fraction of the long side
HIDDEN = {(93, 44), (94, 20), (95, 20), (78, 44)}   # nsdm, psdm, npc, hvtp

# (gds, top cell, png, labels shown)
PLOTS = [
    ("build/layout/rt_col.gds", "rt_col", "doc/rt_col.png", False),
    ("build/layout/rt_cell.gds", "rt_cell", "doc/rt_cell.png", True),
]


def fail(msg):
    sys.stderr.write("plot: " + msg + "\n")
    sys.exit(1)


def render(lyp, gds, top, png, labels):
    if not os.path.isfile(gds):
        fail(gds + " is missing (run make gds)")
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if labels else "false")
    view.set_config("text-font", "0")           # fixed-size font: legible at any zoom
    view.set_config("bitmap-oversampling", "2")
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    if not layout.has_cell(top):
        fail(gds + " has no cell " + top)
    view.select_cell(layout.cell(top).cell_index(), 0)
    view.load_layer_props(lyp)
    view.max_hier()
    view.add_missing_layers()                   # any drawn layer the table lacks still shows
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
        it.next()

    box = layout.cell(top).dbbox()
    pad = MARGIN * max(box.width(), box.height())
    box = box.enlarged(pad, pad)
    scale = LONG_SIDE / max(box.width(), box.height())
    w, h = int(round(box.width() * scale)), int(round(box.height() * scale))
    # width, height, line width, oversampling, resolution, target box, monochrome
    view.save_image_with_options(png, w, h, 1, 2, 0, box, False)
    print("%s: %s %.2f x %.2f um -> %d x %d px, %d bytes"
          % (png, top, box.width(), box.height(), w, h, os.path.getsize(png)))


def main():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    lyp = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(lyp):
        fail(lyp + " is missing")
    os.chdir(ROOT)
    os.makedirs("doc", exist_ok=True)
    for gds, top, png, labels in PLOTS:
        render(lyp, gds, top, png, labels)


main()
