# Magic drc(full) on a cell (or a wrapper of cells); prints the count and one line per rule.
load {cell}
select top cell
expand
drc style drc(full)
drc check
drc catchup
puts "ULVB_DRC_COUNT [drc list count total]"
foreach {{msg boxes}} [drc listall why] {{
    foreach b $boxes {{ puts "ULVB_DRC_ERROR {{$msg}} $b" }}
}}
{after}
