# A planted list of unmet figures with one row (tests/test_unmet.py): `make release UNMET_LIST=<this file>` must refuse.
[[row]]
check = "block: ulvb_block: timing limit ss u_planted/Y"
what = "a planted row: output transition within the library's max_transition"
cell = "planted"
build = "fast"
corner = "ss -40C 0.45V"
measured = "planted"
target = "<= 960 us"
issue = 14
