# R+C extraction in a fresh process (extresist needs the .sim/.nodes written by ext2sim).
load {cell}
select top cell
extract path {ext}
extract do capacitance
extract do coupling
extract do resistance
extract all
ext2sim labels on
ext2sim -p {ext}
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -p {ext} -o {rc}
