"""Independent Liberty verification: the project's Liberty files checked against a bench of their own.

The bench shares no code path with the characterizer (ulvbootlabs.characterize, views/, verify.sim,
verify.static, grader) beyond the extracted netlist and the kit's models: it has its own Liberty reader
(libparse), its own copy of each netlist with the elements in a fixed order (netlist), its own decks and time-step
control (deck), its own waveform arithmetic (wave), runs (bench, runs), comparison (compare) and report (report).
Imports run one way: limits -> bench -> compare -> report.

Run it: `python -m ulvbootlabs.libcheck -j 2`. Measurements go to build/libcheck/*.json (one folder per run
under build/libcheck/<lib>__<cell>.<corner>/<run>/), the report to reports/liberty-check.md.

The drivers' reports (reports/drivers.md, reports/driver-delays.md) on the same bench, at their own supplies, holds
and loads: `python -m ulvbootlabs.libcheck.ladders -j 2` (ladders.py) -> build/libcheck/ladders.json, compared with
the reports by driver_reports.py (tests/test_driver_reports.py). reports/junction.md's worst nodes and its limit,
and the README's figures of them: `python -m ulvbootlabs.libcheck.junction -j 2` (junction.py, junction_limit.py)
-> build/libcheck/junction.json, compared by junction_compare.py and junction_terms.py
(tests/test_junction_report.py). `ulvbootlabs views` runs all three after the views and records their verdicts.
"""
