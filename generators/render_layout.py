"""PNG pictures of built GDS files, drawn by KLayout with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 640
HEIGHT = 480


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise RuntimeError(f"no layer properties at {path}")
    return path


def render(gds, png, properties):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


def main(argv):
    if len(argv) < 3 or len(argv) % 2 == 0:
        print("usage: render_layout.py GDS PNG [GDS PNG ...]", file=sys.stderr)
        return 2
    try:
        properties = layer_properties()
        for gds, png in zip(argv[1::2], argv[2::2]):
            if not Path(gds).is_file():
                raise RuntimeError(f"no GDS at {gds}")
            render(gds, png, properties)
            print(f"render_layout: {png}")
    except RuntimeError as error:
        print(f"render_layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
