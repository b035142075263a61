import math
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# diffusion, tap, poly, li, met1 to met4
SHOWN = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}
WIDTH = 900

# mark layers outside the kit's
NAME_BACKGROUND = (10001, 0)
MARKS = (10000, 0)

# font 2 is the scalable sans, whose characters are about 0.86 of the text size wide
FONT = 2
CHARACTER_WIDTH = 0.86


def read_labels(path):
    if not path.is_file():
        raise SystemExit(f"{path}: no labels file; write one line 'x y text' for each block name, x and y in um")
    labels = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split(None, 2)
        if len(fields) < 3:
            raise SystemExit(f"{path}:{number}: expected 'x y text', got {line.strip()!r}")
        try:
            x, y = float(fields[0]), float(fields[1])
        except ValueError:
            raise SystemExit(f"{path}:{number}: x and y must be numbers in um, got {line.strip()!r}") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise SystemExit(f"{path}:{number}: x and y must be finite, got {line.strip()!r}")
        labels.append((number, x, y, fields[2].strip()))
    if not labels:
        raise SystemExit(f"{path}: holds no label")
    return labels


# scale bar length
def scale_length(width):
    decade = 10.0 ** math.floor(math.log10(width / 4.0))
    return max(step * decade for step in (1, 2, 5) if step * decade <= width / 4.0)


def text(string, x, y, size, halign):
    mark = db.DText(string, db.DTrans(db.DVector(x, y)))
    mark.size = size
    mark.halign = halign
    mark.valign = db.VAlign.VAlignCenter
    return mark


def mark_layer(view, layer, color):
    node = lay.LayerPropertiesNode()
    node.source = f"{layer[0]}/{layer[1]}@1"
    node.fill_color = color
    node.frame_color = color
    node.dither_pattern = 0
    node.visible = True
    view.insert_layer(view.end_layers(), node)


def main(gds, png):
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise SystemExit(f"{gds}: no such file (make layout)")
    names = Path(__file__).resolve().parent / f"{gds.stem}.labels"
    labels = read_labels(names)

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    kit = os.environ.get("PDK", "sky130A")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit / "libs.tech/klayout/tech" / f"{kit}.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))

    # hide unshown layers
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()

    layout = view.cellview(0).layout()
    cell = view.cellview(0).cell
    outline = cell.dbbox()
    for number, x, y, name in labels:
        if not outline.contains(db.DPoint(x, y)):
            raise SystemExit(f"{names}:{number}: ({x}, {y}) lies outside {cell.name}, which spans {outline} um")

    # names and scale bar
    size = outline.width() / 50.0
    backgrounds = cell.shapes(layout.layer(*NAME_BACKGROUND))
    marks = cell.shapes(layout.layer(*MARKS))
    for number, x, y, name in labels:
        half = 0.5 * CHARACTER_WIDTH * size * len(name) + 0.3 * size
        backgrounds.insert(db.DBox(x - half, y - 0.7 * size, x + half, y + 0.7 * size))
        marks.insert(text(name, x, y, size, db.HAlign.HAlignCenter))
    length = scale_length(outline.width())
    bar_y = outline.bottom - 1.5 * size
    marks.insert(db.DBox(outline.left, bar_y - 0.15 * size, outline.left + length, bar_y + 0.15 * size))
    marks.insert(text(f"{length:g} um", outline.left + length + 0.8 * size, bar_y, size, db.HAlign.HAlignLeft))
    mark_layer(view, NAME_BACKGROUND, 0xFFFFFF)
    mark_layer(view, MARKS, 0x000000)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", str(FONT))
    view.set_config("apply-text-trans", "true")
    view.max_hier()
    box = outline.enlarged(2.0, 2.0) + db.DBox(outline.left, bar_y - size, outline.right, bar_y)
    height = int(WIDTH * box.height() / box.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), WIDTH, height, 0, 1, 0, box, False)
    print(f"wrote {png} ({WIDTH} x {height}, {png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout_png.py LAYOUT.gds OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
