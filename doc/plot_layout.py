import klayout.db as db
import klayout.lay as lay

CELLS = ["khuta_trim", "khuta_comparator", "khuta_clockgen"]
OUTPUT = "doc/core_layout.png"
WIDTH = 1600            # pixels
SPACING = 8.0           # um between cells
NAME_HEIGHT = 2.5       # um
NAME_LAYER = (1000, 0)

# LAYER COLOURS
# Metals are hatched so that the devices below them stay visible.
STYLE = [
    ((64, 20), 0xf2e6c4, 0),    # nwell
    ((65, 20), 0x2f9e44, 0),    # diffusion
    ((65, 44), 0x8fd19e, 0),    # tap
    ((66, 20), 0xd62728, 0),    # poly
    ((67, 20), 0x9467bd, 0),    # li1
    ((68, 20), 0x1f5fd0, 5),    # met1
    ((69, 20), 0xff8c00, 9),    # met2
    (NAME_LAYER, 0x202020, 0),
]


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("khuta_core_plot")
    names = db.Region()
    generator = db.TextGenerator.default_generator()
    x = 0.0

    # CELLS SIDE BY SIDE
    for name in CELLS:
        source = db.Layout()
        source.read(f"build/layout/{name}.gds")
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        text = generator.text(name, layout.dbu, NAME_HEIGHT)
        width = text.bbox().width() * layout.dbu
        shift = db.DVector(x + (box.width() - width) / 2, -2 * NAME_HEIGHT) / layout.dbu
        names.insert(text.moved(db.Vector(shift)))
        x += box.width() + SPACING
    top.shapes(layout.layer(*NAME_LAYER)).insert(names)

    # RENDER
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.clear_layers()
    for (number, datatype), colour, dither in STYLE:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@{index + 1}"
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = dither
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    bbox = top.dbbox()
    height = int(WIDTH * (bbox.height() + 2) / (bbox.width() + 2))
    view.save_image(OUTPUT, WIDTH, height)
    print(f"{OUTPUT}: {WIDTH} x {height}")


if __name__ == "__main__":
    main()
