"""Picture of the drawn ring with a bank above each stage, from the GDS of make layout.

Run with the kit's Python, which has the klayout module:
    $PYTHON_EXE layout/plot_layout.py --out doc/ring_layout.png
"""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]


def label_x(cell, text):
    """x of the label named text in the cell's own shapes, in database units."""
    found = []
    for layer in cell.layout().layer_indexes():
        for shape in cell.shapes(layer).each():
            if shape.is_text() and shape.text.string == text:
                found.append(shape.text.trans.disp.x)
    if not found:
        raise SystemExit("no label %s in %s" % (text, cell.name))
    return found[0]


def top_cell(path):
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit("%s has %d top cells" % (path, len(tops)))
    return layout, tops[0]


def floorplan(ring_path, bank_path):
    """One layout: the ring at the origin, bank k above stage k with node under p<k>."""
    layout, ring = top_cell(ring_path)
    bank_layout, bank_source = top_cell(bank_path)
    if abs(layout.dbu - bank_layout.dbu) > 1e-9:
        raise SystemExit("the two GDS have different database units")
    bank = layout.create_cell("pll_bank")
    bank.copy_tree(bank_source)
    top = layout.create_cell("pll_osc_floorplan")
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    y = ring.bbox().top - bank.bbox().bottom
    node = label_x(bank, "node")
    for stage in range(3):
        x = label_x(ring, "p%d" % stage) - node
        top.insert(db.CellInstArray(bank.cell_index(), db.Trans(db.Point(x, y))))
    return layout, top


def render(layout, top, out, width=900, height=700):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    path = ROOT / "build" / "gds" / "pll_osc_floorplan.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    index = view.load_layout(str(path), True)
    view.active_cellview().cell = view.cellview(index).layout().cell(top.name)
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--ring", default=str(ROOT / "build/gds/pll_ring.gds"))
    parser.add_argument("--bank", default=str(ROOT / "build/gds/pll_bank.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/ring_layout.png"))
    args = parser.parse_args(argv)
    layout, top = floorplan(args.ring, args.bank)
    render(layout, top, args.out)
    print("wrote %s" % args.out)


if __name__ == "__main__":
    sys.exit(main())
