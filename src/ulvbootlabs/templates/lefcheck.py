# KLayout (klayout -b -r): is every given rectangle covered by the drawn layer in the GDS's top cell?
import pya

ly = pya.Layout()
ly.read(gds)
top = ly.top_cell()
cache = {}
for spec in rects.split(";"):
    if not spec:
        continue
    pin, layer, x0, y0, x1, y1 = spec.split(":")
    if layer not in cache:
        l, d = (int(v) for v in layer.split("/"))
        li = ly.find_layer(l, d)
        cache[layer] = pya.Region(top.begin_shapes_rec(li)).merged() if li is not None else pya.Region()
    box = pya.Region(pya.DBox(float(x0), float(y0), float(x1), float(y1)).to_itype(ly.dbu))
    if not (box - cache[layer]).is_empty():
        print(f"ULVB_OFFSHAPE {pin} {layer} {x0} {y0} {x1} {y1}")
print("ULVB_LEFCHECK_DONE")
