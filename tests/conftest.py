import shutil
from pathlib import Path

import pytest

from ulvbootlabs import cells, flow, kit
from readme_count import pytest_sessionfinish  # noqa: F401  (the README's test count, checked at the end)

CASES = Path(__file__).parent / "cases"


@pytest.hookimpl(tryfirst=True)
def pytest_sessionstart(session):
    """No kit, no tests: the whole session stops at once with the `nokit:` line (under pytest-xdist the controller
    stops here, before it starts any worker)."""
    why = kit.problem()
    if why:
        pytest.exit(why, returncode=2)


class Base(type(Path())):
    """A build folder that also knows its tap cells."""

    def __new__(cls, path, taps):
        self = super().__new__(cls, path)
        self.taps = taps
        return self


@pytest.fixture(scope="session")
def base(tmp_path_factory):
    """A build folder of its own, with both builds' tap cells drawn (wrappers need them)."""
    b = tmp_path_factory.mktemp("build")
    tap = cells.load(cells.CELLS / "tap")
    taps = {}
    for build in ("fast", "sleep-lean"):
        r = flow.signoff(tap, build, None, base=b, steps=())
        taps[build] = (r.name, r.width)
    return Base(b, taps)


def copy_cell(tmp_path: Path, name: str, edits: dict[str, list[tuple[str, str]]] | None = None) -> cells.Cell:
    """A copy of a library cell folder with text replacements applied (file suffix -> [(old, new)])."""
    dst = tmp_path / name
    shutil.copytree(cells.CELLS / name, dst)
    for suffix, subs in (edits or {}).items():
        f = dst / f"{name}{suffix}" if suffix.startswith(".") and suffix != ".toml" else dst / "cell.toml"
        text = f.read_text()
        for old, new in subs:
            assert old in text, f"edit target {old!r} not in {f}"
            text = text.replace(old, new, 1)
        f.write_text(text)
    return cells.load(dst)
