"""Picture of the drawn core for the datasheet: python3 layout/png.py GDS PNG (KLayout's module)."""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
HIDDEN = ("areaid", "pr", "boundary", "text", "label", "pin", "npc", "lvtn", "hvtp", "nsdm", "psdm",
          "licon", "mcon", "via", "cfom", "nwell.label")


def main():
    gds, png = sys.argv[1:3]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        if any(h in props.source.lower() or h in props.name.lower() for h in HIDDEN):
            props.visible = False
        it.next()
    view.zoom_fit()
    view.save_image(png, 1100, 560)


if __name__ == "__main__":
    main()
