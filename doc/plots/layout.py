"""Layout plot of the switch core, with every MIM unit coloured by the path its top plate is wired to.

Writes doc/plots/switch_core_layout.png from build/switch_core.gds, which `make layout` builds. Run it with
$PYTHON_EXE, the Python that has the klayout module.
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]

MET3 = (70, 20)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
MET4_LABEL = (71, 5)
DEVICE_LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20), (69, 20)]

PATHS = ["B0", "B1", "B2", "B3"]
UNITS = 36
# I pair (B0, B2) in blues, Q pair (B1, B3) in oranges
COLOURS = {"B0": 0x1f4e9c, "B2": 0x74aee8, "B1": 0xb8431a, "B3": 0xf2a24e}
PAIRS = {"B0": "I", "B2": "I", "B1": "Q", "B3": "Q"}

WIDTH = 900


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def assign_units(layout, cell):
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    met4 = netlist.make_polygon_layer(layout.layer(*MET4), "met4")
    via4 = netlist.make_polygon_layer(layout.layer(*VIA4), "via4")
    met5 = netlist.make_polygon_layer(layout.layer(*MET5), "met5")
    labels = netlist.make_text_layer(layout.layer(*MET4_LABEL), "met4.label")
    for layer in (met4, via4, met5):
        netlist.connect(layer)
    netlist.connect(met4, via4)
    netlist.connect(via4, met5)
    netlist.connect(met4, labels)
    netlist.extract_netlist()

    # path of every unit from the label of the met4 net at its centre
    units = {path: [] for path in PATHS}
    unassigned = []
    for polygon in region(layout, cell, CAPM).each():
        box = polygon.bbox()
        net = netlist.probe_net(met4, box.center())
        name = net.name if net is not None else ""
        if name in units:
            units[name].append(box)
        else:
            unassigned.append((box.center().to_dtype(layout.dbu), name or "no label"))
    if unassigned:
        for centre, name in unassigned:
            print(f"capm unit at {centre} um: met4 net is '{name}'", file=sys.stderr)
        sys.exit(f"error: {len(unassigned)} capm units are on no single B net")
    return units


def build_picture(layout, cell, units):
    picture = db.Layout()
    picture.dbu = layout.dbu
    top = picture.create_cell("switch_core")
    layers = {}

    def add(key, shapes):
        layers[key] = picture.layer(len(layers) + 1, 0)
        top.shapes(layers[key]).insert(shapes)

    # flat copies of the drawn layers, one layer a path for the units
    devices = db.Region()
    for layer in DEVICE_LAYERS:
        devices += region(layout, cell, layer)
    add("devices", devices.merged())
    add("met3", region(layout, cell, MET3).merged())
    add("met4", region(layout, cell, MET4).merged())
    add("met5", region(layout, cell, MET5).merged())
    for path in PATHS:
        add(path, db.Region(units[path]))
    extent = top.dbbox()
    layers["text"] = picture.layer(100, 0)
    texts = top.shapes(layers["text"])

    # pin labels are moved just outside the array, because inside the collector ends they overlap the wiring
    iterator = cell.begin_shapes_rec(layout.layer(*MET4_LABEL))
    while not iterator.at_end():
        text = iterator.shape().dtext.transformed(iterator.dtrans())
        on_left = text.x < extent.center().x
        x = extent.left - 3.0 if on_left else extent.right + 3.0
        label = db.DText(text.string, db.DTrans(db.DVector(x, text.y)))
        label.size = 5.0
        label.halign = db.HAlign.HAlignRight if on_left else db.HAlign.HAlignLeft
        label.valign = db.VAlign.VAlignCenter
        texts.insert(label)
        iterator.next()

    # legend right of the array
    left = extent.right + 30.0
    for row, path in enumerate(PATHS):
        y = extent.top - 20.0 - row * 26.0
        top.shapes(layers[path]).insert(db.DBox(left, y - 8.0, left + 16.0, y + 8.0))
        label = db.DText(f"{path}  {PAIRS[path]} pair", db.DTrans(db.DVector(left + 24.0, y)))
        label.size = 11.0
        label.valign = db.VAlign.VAlignCenter
        texts.insert(label)
    frame = db.DBox(extent.left - 22.0, extent.bottom - 6.0, left + 130.0, extent.top + 6.0)
    return picture, layers, frame


def render(picture, layers, frame, out, styles, width=WIDTH):
    """Save the picture's layers in the given styles (key, fill, outline, dither), the last on top."""
    view = lay.LayoutView(False, None, lay.LayoutView.LV_NoGrid)
    for name, value in {
        "background-color": "#ffffff",
        "grid-visible": "false",
        "text-color": "#202020",
        "text-font": "2",
    }.items():
        view.set_config(name, value)
    view.show_layout(picture, False)
    view.clear_layers()
    for key, fill, outline, pattern in styles:
        node = lay.LayerPropertiesNode()
        info = picture.get_info(layers[key])
        node.source = f"{info.layer}/{info.datatype}@1"
        node.name = key
        if fill is not None:
            node.fill_color = fill
        node.frame_color = outline
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    height = round(width * frame.height() / frame.width())
    view.save_image_with_options(str(out), width, height, 0, 2, 0, frame, False)


def draw(picture, layers, frame, out):
    styles = [
        ("met3", 0xececec, 0xd0d0d0, 0),
        ("devices", 0xa0a0a0, 0x808080, 0),
        ("met4", None, 0xa8a8a8, 1),
        ("B0", COLOURS["B0"], COLOURS["B0"], 0),
        ("B1", COLOURS["B1"], COLOURS["B1"], 0),
        ("B2", COLOURS["B2"], COLOURS["B2"], 0),
        ("B3", COLOURS["B3"], COLOURS["B3"], 0),
        ("met5", None, 0x6e6e6e, 1),
        ("text", None, 0x202020, 1),
    ]
    render(picture, layers, frame, out, styles)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default=str(ROOT / "build/switch_core.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/plots/switch_core_layout.png"))
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        sys.exit(f"error: {args.gds} not found, build it with layout/switch_core.tcl first")

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell("switch_core")
    if cell is None:
        sys.exit(f"error: {args.gds} has no cell switch_core")

    units = assign_units(layout, cell)
    for path in PATHS:
        print(f"{path}: {len(units[path])} units")
    if any(len(units[path]) != UNITS for path in PATHS):
        sys.exit(f"error: expected {UNITS} units on every path")

    picture, layers, frame = build_picture(layout, cell, units)
    draw(picture, layers, frame, args.out)
    print(f"wrote {args.out}, from {args.gds}")


if __name__ == "__main__":
    main()
