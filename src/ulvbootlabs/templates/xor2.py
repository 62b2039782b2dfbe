# KLayout (klayout -b -r): XOR two GDS files' top cells on the given layers; prints the area left per layer.
import pya


def region(path, l, d):
    ly = pya.Layout()
    ly.read(path)
    top = ly.top_cell()
    li = ly.find_layer(l, d)
    r = pya.Region(top.begin_shapes_rec(li)) if li is not None else pya.Region()
    return r.transformed(pya.ICplxTrans(ly.dbu / 0.001)).merged()  # both files on a 1 nm grid


for spec in layers.split(","):
    l, d = (int(v) for v in spec.split("/"))
    x = region(a, l, d) ^ region(b, l, d)
    print(f"ULVB_XOR2 {l}/{d} {x.area()}")
