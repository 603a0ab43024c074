#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_layout.py
# Renders a GDS layout to a small PNG
# ----------------------------------------------------------------------

import os
import pathlib
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 900
HIDDEN = {"TEXT", "HeatTrans", "Substrate", "ThickGateOx", "nBuLay"}


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_layout.py IN.gds OUT.png", file=sys.stderr)
        return 2
    source, target = arguments
    if not pathlib.Path(source).is_file():
        print(f"plot_layout: {source} is missing", file=sys.stderr)
        return 2

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    colours = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"),
                           "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if colours.is_file():
        view.load_layer_props(str(colours))

    # every layer the layout uses, less the markers that hide the devices
    used = {(info.layer, info.datatype) for info in
            (view.active_cellview().layout().get_info(index)
             for index in view.active_cellview().layout().layer_indexes())}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        source_spec = (node.source_layer, node.source_datatype)
        name = node.name.split(".")[0] if node.name else ""
        node.visible = source_spec in used and name not in HIDDEN and source_spec[1] == 0
        iterator.next()

    view.max_hier()
    view.zoom_fit()
    pathlib.Path(target).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(target, WIDTH, HEIGHT)
    print(f"plot_layout: {target} ({pathlib.Path(target).stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
