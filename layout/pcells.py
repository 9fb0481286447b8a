# Runs inside klayout -zz: -rd spec=JSON -rd out=GDS
import json

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("SG13_dev is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

# One variant at a time, each copied into a plain cell of its own name
for name, device, params in json.loads(open(spec).read()):
    proxy = layout.create_cell(device, "SG13_dev", params)
    if proxy is None:
        raise SystemExit(f"no PCell {device}")
    cell = layout.create_cell(name)
    cell.copy_tree(proxy)
    layout.delete_cell(proxy.cell_index())

options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)
