import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/wrac_out.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/wrac_out_layout.png"
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
top = view.active_cellview().layout().top_cell()
view.zoom_box(top.dbbox().enlarged(2.0, 2.0))
view.save_image(png, 700, 700)
