# KLayout (klayout -b -r): XOR each of our cells against every cell of the kit's sky130_fd_sc_hd GDS on
# diff, poly, li1 and met1. Prints one line per our cell: EQUAL <kit cell> or DIFFERENT (n kit cells).
import pya

LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]


def regions(layout, cell):
    out = []
    for l, d in LAYERS:
        li = layout.find_layer(l, d)
        r = pya.Region(cell.begin_shapes_rec(li)) if li is not None else pya.Region()
        out.append(r.merged())
    return out


kit = pya.Layout()
kit.read(kit_gds)
kit_regions = {}
for c in kit.each_cell():
    rs = regions(kit, c)
    kit_regions[c.name] = (rs, [r.bbox() for r in rs])

for path in ours.split(","):
    ly = pya.Layout()
    ly.read(path)
    top = ly.top_cell()
    rs = regions(ly, top)
    bbs = [r.bbox() for r in rs]
    equal = None
    for name, (krs, kbbs) in kit_regions.items():
        if kbbs != bbs:  # a different bounding box on any layer already proves the layers differ
            continue
        if all((a ^ b).is_empty() for a, b in zip(rs, krs)):
            equal = name
            break
    print(f"ULVB_XOR {top.name} " + (f"EQUAL {equal}" if equal else f"DIFFERENT {len(kit_regions)}"))
