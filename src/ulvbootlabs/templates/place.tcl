# A wrapper cell: instances placed at fixed origins (lower-left, in um), optionally flipped about x.
load {cell} -silent
{placements}
property FIXED_BBOX "0 0 {w100} {h100}"
save {mag}
gds write {gds}
