# Magic drc(full) on the cell the lines below leave loaded; prints the count and one line per rule.
# A cell that is not there is never clean: Magic's `load` of a name it cannot read makes a new, empty cell, and
# the count of an empty cell is 0. So the loaded cell must be the one named below, each cell named as a part must
# be in its hierarchy, and every cell of the hierarchy must hold paint or instances; otherwise the script prints
# one ULVB_DRC_NOCELL line per fault and no count.
set ulvb_nocell {{}}
proc ulvb_nocell {{msg}} {{ global ulvb_nocell; lappend ulvb_nocell $msg }}
proc ulvb_tree {{c}} {{
    set out [list $c]
    foreach k [cellname list children $c] {{ lappend out {{*}}[ulvb_tree $k] }}
    return [lsort -unique $out]
}}
{open}
set ulvb_want {top}
set ulvb_top [cellname list window]
if {{$ulvb_top ne $ulvb_want}} {{ ulvb_nocell "Magic holds '$ulvb_top', not '$ulvb_want'" }}
set ulvb_cells [ulvb_tree $ulvb_top]
foreach c [list {parts}] {{
    if {{[lsearch -exact $ulvb_cells $c] < 0}} {{ ulvb_nocell "$c is not in the hierarchy of $ulvb_want (not read)" }}
}}
foreach c $ulvb_cells {{
    load $c -silent
    select top cell
    expand
    select area
    if {{[lindex [what -list] 0] eq {{}} && [cellname list children $c] eq {{}}}} {{
        ulvb_nocell "$c is empty: no paint and no instances"
    }}
    select clear
}}
if {{[llength $ulvb_nocell] > 0}} {{
    foreach m $ulvb_nocell {{ puts "ULVB_DRC_NOCELL {{$m}}" }}
}} else {{
    load $ulvb_top -silent
    select top cell
    expand
    # past the cell's edge too: an error tile can lie outside its box (met1.1 beside a narrow strip)
    box grow c 1um
    drc style drc(full)
    drc check
    drc catchup
    puts "ULVB_DRC_COUNT [drc list count total]"
    foreach {{msg boxes}} [drc listall why] {{
        foreach b $boxes {{ puts "ULVB_DRC_ERROR {{$msg}} $b" }}
    }}
}}
{after}
