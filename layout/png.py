# Runs inside klayout -zz: -rd gds=GDS -rd out=PNG [-rd width=PIXELS]
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
lyp = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
pixels = int(globals().get("width", 700))
view.save_image_with_options(out, pixels, int(pixels * box.height() / box.width()), 0, 0, 0, box, False)
