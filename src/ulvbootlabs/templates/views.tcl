# GDS and LEF of one saved cell, in a fresh Magic process.
load {cell}
select top cell
gds write {gds}
lef write {lef}
