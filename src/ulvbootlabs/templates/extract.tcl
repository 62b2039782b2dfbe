# Extraction from the saved .mag in a fresh process: LVS netlist, then C-only and R+C parasitics.
load {cell}
select top cell
extract path {ext}
extract all
ext2spice lvs
ext2spice -p {ext} -o {lvs}
extract do capacitance
extract do coupling
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -p {ext} -o {pex}
