# KLayout script: the DRC gate cases of src/pumpclk/layout/gates.py, one GDS each.
# Run: klayout -zz -rd spec=<cases.json> -r layout/drc_cells.py
# cases.json: [{"top": cell name, "gds": path, "shapes": [[layer, datatype, [[x0, y0, x1, y1], ...]], ...]}]
# (coordinates in um on the 1 nm database unit; every value the cases give lies on the 5 nm grid)
import json

import pya

for case in json.load(open(spec)):  # noqa: F821 (set with -rd)
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(case["top"])
    for layer, datatype, boxes in case["shapes"]:
        li = ly.layer(layer, datatype)
        for b in boxes:
            top.shapes(li).insert(pya.Box(*[int(round(v * 1000)) for v in b]))
    ly.write(case["gds"])
