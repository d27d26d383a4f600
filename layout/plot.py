# $PYTHON_EXE layout/plot.py doc/plots/dco_core_layout.png build/layout/dco_pair.gds build/layout/fine_bank.gds

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# SKY130 layer and datatype, bottom to top, with colour and KLayout stipple
LAYERS = [
    ("diffusion", [(65, 20), (65, 44)], 0x2e9e3e, 2),
    ("poly", [(66, 20)], 0xd0312d, 10),
    ("met1", [(68, 20)], 0x2f63c8, 4),
    ("met2", [(69, 20)], 0x9b4fc4, 8),
    ("met3", [(70, 20)], 0x1ba3b3, 5),
    ("MIM", [(89, 44), (97, 44)], 0x8b5a2b, 13),
    ("met4", [(71, 20)], 0xe5891c, 9),
    ("met5", [(72, 20)], 0x6b6b6b, 7),
]
TEXT_LAYER = 100
GDS_HEADER = b"\x00\x06\x00\x02"
NM = 0.001

# picture width, tallest cell, margin and text sizes in pixels
WIDTH = 1440
TALLEST = 720
MARGIN = 12
TITLE = 22
NAME = 17
LEGEND = 15


class PlotError(Exception):
    pass


def load(path):
    path = Path(path)
    name = path.stem
    if not path.is_file():
        raise PlotError(f"{path}: no such GDS file")
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})")
    if header != GDS_HEADER:
        raise PlotError(f"{path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PlotError(f"{path}: cannot read ({error})")
    if name not in [cell.name for cell in layout.top_cells()]:
        raise PlotError(f"{path}: no top cell {name}")
    cell = layout.cell(name)

    # Flattened and merged in nm. Device cells of different files can share a
    # name, and one layout holding both would merge them.
    scale = db.ICplxTrans(layout.dbu / NM)
    shapes = []
    for _, pairs, _, _ in LAYERS:
        region = db.Region()
        for layer, datatype in pairs:
            index = layout.find_layer(layer, datatype)
            if index is not None:
                region.insert(db.Region(cell.begin_shapes_rec(index)))
        shapes.append(region.merged().transformed(scale))
    if all(region.is_empty() for region in shapes):
        raise PlotError(f"{path}: {name} has nothing on the plotted layers")
    return name, cell.bbox().transformed(scale), shapes


def label(string, x, y, size, centre=True):
    text = db.Text(string, db.Trans(db.Vector(round(x), round(y))))
    text.size = round(size)
    text.halign = db.HAlign.HAlignCenter if centre else db.HAlign.HAlignLeft
    text.valign = db.VAlign.VAlignBottom
    return text


def compose(cells):
    height = max(box.height() for _, box, _ in cells)
    gap = 0.2 * height
    span = sum(box.width() for _, box, _ in cells) + gap * (len(cells) - 1)
    pixel = max(span / (WIDTH - 2 * MARGIN), height / TALLEST)

    figure = db.Layout()
    figure.dbu = NM
    top = figure.create_cell("figure")
    layers = [figure.layer(level + 1, 0) for level in range(len(LAYERS))]
    text = top.shapes(figure.layer(TEXT_LAYER, 0))

    # Cells in a row on a common baseline, each named below
    x = 0
    for name, box, shapes in cells:
        for layer, region in zip(layers, shapes):
            top.shapes(layer).insert(region.moved(round(x) - box.left, -box.bottom))
        middle = x + box.width() / 2
        text.insert(label(name, middle, -1.5 * NAME * pixel, NAME * pixel))
        size = f"{box.width() * NM:.1f} x {box.height() * NM:.1f} um"
        text.insert(label(size, middle, -3.4 * NAME * pixel, NAME * pixel))
        x += box.width() + gap

    # Legend row, one slot a layer
    swatch = LEGEND * pixel
    slots = [swatch * (3 + 0.75 * len(name)) for name, _, _, _ in LAYERS]
    base = -3.4 * NAME * pixel - 2.4 * swatch
    x = span / 2 - (sum(slots) - 1.5 * swatch) / 2
    for layer, (name, _, _, _), slot in zip(layers, LAYERS, slots):
        top.shapes(layer).insert(db.Box(round(x), round(base), round(x + 0.8 * swatch), round(base + 0.8 * swatch)))
        text.insert(label(name, x + 1.3 * swatch, base, swatch, centre=False))
        x += slot

    names = [name for name, _, _ in cells]
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    text.insert(label(f"Layout of {listed}", span / 2, height + 0.9 * TITLE * pixel, TITLE * pixel))

    side = (WIDTH * pixel - span) / 2
    frame = db.DBox(-side, base - MARGIN * pixel, span + side, height + (2.0 * TITLE + MARGIN) * pixel)
    return figure, frame * NM, round(frame.height() / pixel)


def render(output, figure, frame, rows):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-lazy-rendering", "false")

    # The stroke font scales with the text size, where the default bitmap font would not
    view.set_config("text-font", "2")
    view.set_config("text-color", "#000000")
    view.show_layout(figure, False)
    view.max_hier()
    view.clear_layers()

    # Layer styles, bottom to top, then the text. The text layer is white, so
    # that the dot KLayout draws at each text origin disappears on the background,
    # while the text itself takes the text colour.
    styles = [(f"{level + 1}/0", colour, pattern) for level, (_, _, colour, pattern) in enumerate(LAYERS)]
    for source, colour, pattern in styles + [(f"{TEXT_LAYER}/0", 0xffffff, 1)]:
        node = lay.LayerPropertiesNode()
        node.source = source
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)

    # Written beside the target and renamed, to leave no partial picture behind a failed run
    output = Path(output)
    partial = output.with_name(output.name + ".partial")
    try:
        output.parent.mkdir(parents=True, exist_ok=True)
        view.save_image_with_options(str(partial), WIDTH, rows, 0, 1, 0, frame, False)
        if not partial.is_file() or partial.stat().st_size == 0:
            raise PlotError(f"{output}: no picture written")
        os.replace(partial, output)
    except (OSError, RuntimeError) as error:
        raise PlotError(f"{output}: cannot write ({error})")
    finally:
        partial.unlink(missing_ok=True)


def main(arguments):
    if len(arguments) < 2:
        print("usage: plot.py OUT.png GDS [GDS ...]", file=sys.stderr)
        return 2
    output, sources = arguments[0], arguments[1:]
    try:
        cells = [load(source) for source in sources]
        for name, box, _ in cells:
            print(f"{name} {box.width() * NM:.3f} x {box.height() * NM:.3f} um")
        render(output, *compose(cells))
    except PlotError as error:
        print(f"plot.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
