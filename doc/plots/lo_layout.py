"""Layout plot of the LO chain's three drawn cells side by side, with their port labels.

Writes doc/plots/lo_chain_layout.png from build/divider/divider.gds, build/phase_gen/phase_gen.gds and
build/lo_driver/lo_driver.gds, which `make layout` builds. Run it with $PYTHON_EXE, the Python that has the klayout
module.
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db

from layout import render

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["divider", "phase_gen", "lo_driver"]

# drawn layers, lowest first, with fill and outline colours
LAYERS = [
    ("nwell", (64, 20), 0xf4f0dc, 0xd8cf9c, 0),
    ("diff", (65, 20), 0x9fd19a, 0x5e9e58, 0),
    ("tap", (65, 44), 0xc7e3c3, 0x7fae79, 0),
    ("poly", (66, 20), 0xd9574a, 0xb03a2e, 0),
    ("li1", (67, 20), None, 0x8a6fb0, 1),
    ("met1", (68, 20), 0x6fa8dc, 0x3d78b0, 0),
    ("met2", (69, 20), None, 0xc27c0e, 1),
    ("met3", (70, 20), None, 0x2e7d32, 1),
]
LABELS = [(67, 5), (68, 5), (69, 5), (70, 5), (71, 5)]
GAP_UM = 12.0


def flat_region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def build_picture(sources):
    picture = db.Layout()
    picture.dbu = 0.001
    top = picture.create_cell("lo_chain")
    layers = {name: picture.layer(k + 1, 0) for k, (name, *_rest) in enumerate(LAYERS)}
    layers["text"] = picture.layer(100, 0)
    texts = top.shapes(layers["text"])

    # cells left to right, bottoms aligned, each name above it
    x = 0.0
    for name, (layout, cell) in sources.items():
        box = cell.dbbox()
        shift = db.DTrans(db.DVector(x - box.left, -box.bottom))
        for key, layer, *_rest in LAYERS:
            region = flat_region(layout, cell, layer).transformed(shift.to_itype(layout.dbu))
            top.shapes(layers[key]).insert(region)
        for layer in LABELS:
            iterator = cell.begin_shapes_rec(layout.layer(*layer))
            while not iterator.at_end():
                if not iterator.shape().is_text():
                    iterator.next()
                    continue
                text = iterator.shape().dtext.transformed(iterator.dtrans()).transformed(shift)
                # ports on a side edge are labelled just outside it, since their pins lie close together there
                position, align = text.x, db.HAlign.HAlignCenter
                if text.x - x < 1.0:
                    position, align = x - 0.4, db.HAlign.HAlignRight
                elif x + box.width() - text.x < 1.0:
                    position, align = x + box.width() + 0.4, db.HAlign.HAlignLeft
                label = db.DText(text.string, db.DTrans(db.DVector(position, text.y)))
                label.size = 0.9
                label.halign = align
                label.valign = db.VAlign.VAlignCenter
                texts.insert(label)
                iterator.next()
        title = db.DText(f"{name}  {box.width():.1f} x {box.height():.1f} um",
                         db.DTrans(db.DVector(x, box.height() + 2.5)))
        title.size = 2.0
        title.valign = db.VAlign.VAlignBottom
        texts.insert(title)
        x += max(box.width(), 1.5 * len(title.string)) + GAP_UM
    extent = top.dbbox()
    frame = db.DBox(extent.left - 4.0, extent.bottom - 3.0, x - GAP_UM + 3.0, extent.top + 6.0)
    return picture, layers, frame


def draw(picture, layers, frame, out):
    styles = [(name, fill, outline, pattern) for name, _layer, fill, outline, pattern in LAYERS]
    styles.append(("text", None, 0x202020, 1))
    render(picture, layers, frame, out, styles)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--out", default=str(ROOT / "doc/plots/lo_chain_layout.png"))
    args = parser.parse_args()

    sources = {}
    for name in CELLS:
        path = Path(args.build) / name / f"{name}.gds"
        if not path.is_file():
            sys.exit(f"error: {path} not found, build it with `make layout` first")
        layout = db.Layout()
        layout.read(str(path))
        cell = layout.cell(name)
        if cell is None:
            sys.exit(f"error: {path} has no cell {name}")
        sources[name] = (layout, cell)
        print(f"{name}: {cell.dbbox().width():.2f} um x {cell.dbbox().height():.2f} um")

    picture, layers, frame = build_picture(sources)
    draw(picture, layers, frame, args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
