# KLayout script: geometry facts of a GDS as JSON (klayout -zz -rd gds=.. -rd top=.. -rd out=.. -r layout/geom.py).
# Measured on the merged, flattened shapes of the written GDS (what DRC and LVS see).
#   bbox_um            [w, h] of the top cell's bounding box
#   dnw_*              the deep n-well layer (64/18)
#   dnw_outer_*        deep n-well merged with the n-well touching it (its ring): the outline of the
#                      junction to the p substrate
#   pwell_iso_*        deep n-well not covered by n-well: the isolated p-well(s)
import json

import pya

ly = pya.Layout()
ly.read(gds)  # noqa: F821 (set with -rd)
cell = ly.cell(top)  # noqa: F821
dbu = ly.dbu


def region(layer, datatype):
    li = ly.find_layer(layer, datatype)
    if li is None:
        return pya.Region()
    r = pya.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r


dnw = region(64, 18)
nwell = region(64, 20)
ring = nwell.interacting(dnw)
outer = (dnw + ring).merged()
iso = dnw - nwell
bb = cell.bbox()


def a(r):
    return round(r.area() * dbu * dbu, 3)


def p(r):
    return round(r.perimeter() * dbu, 3)


facts = dict(bbox_um=[round(bb.width() * dbu, 3), round(bb.height() * dbu, 3)],
             bbox_origin_um=[round(bb.left * dbu, 3), round(bb.bottom * dbu, 3)],
             dnw_count=dnw.count(), dnw_area_um2=a(dnw), dnw_perim_um=p(dnw),
             dnw_outer_area_um2=a(outer), dnw_outer_perim_um=p(outer),
             pwell_iso_area_um2=a(iso), pwell_iso_perim_um=p(iso))
with open(out, "w") as f:  # noqa: F821
    json.dump(facts, f)
