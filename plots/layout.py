import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Draw a small picture of a cell from its GDS.")
    parser.add_argument("gds")
    parser.add_argument("output")
    parser.add_argument("--cell", default="div2q")
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.read(arguments.gds)
    if not layout.has_cell(arguments.cell):
        raise SystemExit(f"{arguments.gds} has no cell {arguments.cell}")
    box = layout.cell(arguments.cell).dbbox()
    if box.empty():
        raise SystemExit(f"{arguments.cell} in {arguments.gds} is empty")

    # the kit's colours and stipples
    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.select_cell(layout.cell(arguments.cell).cell_index(), 0)
    view.max_hier()
    view.zoom_box(box.enlarged(2, 2))
    height = round(arguments.width * box.height() / box.width())
    view.save_image_with_options(arguments.output, arguments.width, height, 0, 2, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
