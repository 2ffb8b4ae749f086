# crossing16 after routing, as a small PNG for the Block timing report.
#
#   klayout -zz -r block/picture.py -rd gds=build/block/6_final.gds -rd png=build/block/crossing16.png
#
# Layers a reader needs (SKY130 GDS numbers): cell outlines
# (areaid.standardc 81/4), met1 rails and wires (68/20), met2 (69/20),
# met4 and met5 stripes (71/20, 72/20); the library's own cells (ndl__*)
# shaded on a layer of their own.  The LOWVDD line is found, not
# assumed: the merged met2 shapes under a LOWVDD label (69/5, the block pin
# and every shifter's pin), drawn on a layer of its own in black with a wide
# frame, so it stands out of the other met2 over the shifter column.
import sys

import pya

WIDTH = 1000  # px; the height follows the die's aspect ratio
LOWVDD_LAYER = (1000, 0)  # outside SKY130's numbers: the picture's own
NDL_LAYER = (1000, 1)
# (layer, datatype, name, fill, frame, dither pattern (0 solid, 1 hollow),
# frame width); each drawn over the ones before it
STYLE = [
    (*NDL_LAYER, "ndl__ cells", 0xffd8a0, 0xffd8a0, 0, 1),
    (81, 4, "areaid.standardc", 0xc8c8c8, 0x808080, 1, 1),
    (68, 20, "met1", 0x3060ff, 0x2040c0, 5, 1),
    (69, 20, "met2", 0xff3030, 0xc02020, 9, 1),
    (71, 20, "met4", 0x20b040, 0x108020, 1, 2),
    (72, 20, "met5", 0xf0c000, 0xb09000, 1, 2),
    (*LOWVDD_LAYER, "LOWVDD met2", 0x000000, 0x000000, 0, 3),
]


def lowvdd_region(layout, top):
    """The merged met2 shapes that hold a LOWVDD label."""
    met2 = pya.Region(top.begin_shapes_rec(layout.layer(69, 20))).merged()
    marks = pya.Region()
    it = top.begin_shapes_rec(layout.layer(69, 5))
    while not it.at_end():
        shape = it.shape()
        if shape.is_text() and shape.text.string == "LOWVDD":
            p = it.trans() * shape.text.trans.disp
            marks.insert(pya.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
        it.next()
    if marks.is_empty():
        sys.exit("block/picture.py: no LOWVDD label on met2 (69/5)")
    line = met2.interacting(marks)
    if line.is_empty():
        sys.exit("block/picture.py: no met2 shape under a LOWVDD label")
    return line


def ndl_region(top):
    """The outlines of the library's instances (cells named ndl__*)."""
    outlines = pya.Region()
    for inst in top.each_inst():
        if inst.cell.name.startswith("ndl__"):
            outlines.insert(inst.bbox())
    if outlines.is_empty():
        sys.exit("block/picture.py: no instance of a cell named ndl__*")
    return outlines


def main(gds, png):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    line = lowvdd_region(layout, top)
    top.shapes(layout.layer(*LOWVDD_LAYER)).insert(line)
    top.shapes(layout.layer(*NDL_LAYER)).insert(ndl_region(top))
    view.clear_layers()
    for layer, datatype, name, fill, frame, dither, width in STYLE:
        props = pya.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        props.width = width
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = top.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 1, 0, box, False)
    print(f"block/picture.py: {png}, {WIDTH} x {height} px; LOWVDD line "
          f"{line.bbox().to_dtype(layout.dbu)} um")


main(gds, png)  # noqa: F821 (klayout -rd gds=... -rd png=...)
