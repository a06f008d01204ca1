# Picture of the routed block
import os
import pathlib
import sys

import klayout.lay as lay


def main(gds, png, size=400):
    layers = pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"
    if not pathlib.Path(gds).is_file() or not layers.is_file():
        print(f"error: {gds} or {layers} is missing", file=sys.stderr)
        return 1

    # draw every layer of the top cell, fitted to the frame
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(layers))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), size, size)
    print(f"picture: {png} of {gds}, {pathlib.Path(png).stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
