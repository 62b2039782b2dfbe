"""The README's test count against the run: a pytest hook, imported by tests/conftest.py.

The README's Time section states the suite's size ("<N> passed, none skipped"). At the end of a run of the whole
suite (every argument a folder with a conftest.py, no -k, -m, --deselect or --lf: `make test`), the controller
(not an xdist worker) counts the tests that passed and were skipped and fails the run when the README states
another count (readme_figures.count_fault). The README read is ULVB_README when set (tests plant a copy)."""
from __future__ import annotations

import os
from pathlib import Path

from ulvbootlabs import readme_figures


def whole_suite(config) -> bool:
    opt = config.option
    if getattr(opt, "keyword", "") or getattr(opt, "markexpr", "") or getattr(opt, "deselect", None) \
            or getattr(opt, "lf", False) or getattr(opt, "failedfirst", False):
        return False
    args = [Path(a.split("::")[0]) for a in config.args]
    return bool(args) and all("::" not in a for a in config.args) and \
        all(p.is_dir() and (p / "conftest.py").is_file() for p in args)


def pytest_sessionfinish(session, exitstatus):
    config = session.config
    if hasattr(config, "workerinput") or not whole_suite(config) or session.exitstatus not in (0, 1):
        return  # a worker, a part of the suite, or a run stopped before its tests (nokit, interrupted)
    tr = config.pluginmanager.get_plugin("terminalreporter")
    if tr is None:
        return
    passed = sum(1 for r in tr.stats.get("passed", []) if getattr(r, "when", "call") == "call")
    skipped = len(tr.stats.get("skipped", [])) + len(tr.stats.get("xfailed", []))
    readme = Path(os.environ.get("ULVB_README") or readme_figures.README)
    why = readme_figures.count_fault(readme.read_text(), passed, skipped)
    if why:
        tr.write_line(f"README test count: {why}", red=True, bold=True)
        session.exitstatus = 1
    else:
        tr.write_line(f"README test count: {passed} passed, none skipped, as the README states")
