"""Renders a layout GDS to a PNG with KLayout and the SG13G2 layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bdc_vdacgen.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/bdc_vdacgen_layout.png"
    pixels = int(sys.argv[3]) if len(sys.argv) > 3 else 900
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.add_missing_layers()

    # Boundary, fill and text layers only clutter a picture at this scale.
    hidden = {(189, 4), (189, 0), (63, 0)}
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        if (props.source_layer, props.source_datatype) in hidden or props.source_datatype == 25:
            props.visible = False
            view.set_layer_properties(node, props)
        node.next()

    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(pixels * box.height() / box.width())
    view.save_image_with_options(png, pixels, height, 1, 1, 1.0, box, False)
    print(f"{png}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
