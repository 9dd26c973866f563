# Layout picture of the recycling predecoder

import os
import sys

import klayout.lay as lay

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (14, 0)}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(f"{KIT}/libs.tech/klayout/tech/sg13g2.lyp")

    # Hide everything but wells, active, poly and the three metals
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    print(f"writing {png}")
    view.save_image(png, 640, 900)


if __name__ == "__main__":
    main()
