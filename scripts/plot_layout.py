"""Renders the drawn core cells side by side, in signal order, to a PNG."""
import argparse
import os

import klayout.db as db
import klayout.lay as lay

CELLS = ["input_term", "first_stage", "stage2", "stage3", "stage4", "driver"]
SPACING_UM = 5.0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds-dir", default="build/layout")
    parser.add_argument("--output", default="doc/core_layout.png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0.0
    for name in CELLS:
        part = db.Layout()
        part.read(os.path.join(args.gds_dir, f"{name}.gds"))
        source = part.cell(name)
        target = layout.create_cell(name)
        target.copy_tree(source)
        offset = -source.dbbox().left + x
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(offset, -source.dbbox().bottom)))
        x += source.dbbox().width() + SPACING_UM

    # device labels of the generated subcells would hide the port names
    for cell in layout.each_cell():
        if cell.name not in CELLS:
            for index in layout.layer_indexes():
                for shape in list(cell.shapes(index).each(db.Shapes.STexts)):
                    cell.shapes(index).erase(shape)

    view = lay.LayoutView()
    view.show_layout(layout, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = top.dbbox()
    height = int(args.width * box.height() / box.width()) + 40
    view.save_image(args.output, args.width, height)


if __name__ == "__main__":
    main()
