# ----------------------------------------------------------------------
# plot_layout.py  PNG of a GDS layout with the kit's colours
# ----------------------------------------------------------------------
# This script made doc/ncap_core_layout.png and doc/strongarm_layout.png
# from the GDS files in build/gds (make plot).
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'sky130A/libs.tech/klayout/tech/sky130A.lyp')
WIDTH = 900
# drawn layers only; implants, wells and marker layers hide the devices
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44),
         (70, 20), (70, 44), (71, 20), (89, 44), (68, 5), (69, 5), (70, 5), (71, 5)}


def main():
    if len(sys.argv) != 3:
        raise SystemExit('usage: plot_layout.py LAYOUT.gds OUT.png')
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        raise SystemExit('plot_layout: no %s' % gds)

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    layout = view.cellview(0).layout()
    for properties in view.each_layer():
        info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
        properties.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    print('plot_layout: %s from %s, %.2f x %.2f um' % (png, gds, box.width(), box.height()))


if __name__ == '__main__':
    main()
