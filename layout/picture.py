# Picture of a drawn layout, for the datasheet
import os
import pathlib
import sys

import klayout.lay as lay

KIT_LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main(gds, png, width, height, layers=KIT_LAYERS):
    """Draw every layer of the top cell of gds, fitted to a frame of width x height pixels."""
    if not pathlib.Path(gds).is_file() or not pathlib.Path(layers).is_file():
        print(f"error: {gds} or {layers} is missing", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(layers))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), int(width), int(height))
    print(f"picture: {png} of {gds}, {pathlib.Path(png).stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (5, 6):
        print("usage: picture.py GDS PNG WIDTH HEIGHT [LAYER_PROPERTIES]", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
