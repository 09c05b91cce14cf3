# ============================================================================
# pcells.py: kit PCells into one GDS, run inside KLayout
# ============================================================================
# klayout -zz -rd spec=DEVICES.json -rd out=DEVICES.gds -r spot/pcells.py
# Needs KLAYOUT_PATH at the kit's klayout folder, so that the SG13_dev library
# registers. Each entry of the JSON list is {"name", "pcell", "params"}.
import json

import pya

entries = json.load(open(spec))
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcells: the SG13_dev library is not registered; set KLAYOUT_PATH")

for entry in entries:
    variant = layout.create_cell(entry["pcell"], "SG13_dev", entry["params"])
    if variant is None:
        raise SystemExit(f"pcells: no PCell {entry['pcell']}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = entry["name"]
    # the PCells' own texts would become net names in extraction
    for layer in layout.layer_indexes():
        for shape in list(static.shapes(layer).each()):
            if shape.is_text():
                static.shapes(layer).erase(shape)

for index in [cell.cell_index() for cell in layout.each_cell()]:
    cell = layout.cell(index)
    if cell is not None and cell.name not in {entry["name"] for entry in entries}:
        layout.delete_cell(index)
layout.write(out)
