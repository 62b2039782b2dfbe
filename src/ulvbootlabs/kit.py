"""Is $PDK_ROOT/sky130A the kit this project knows? Checked before anything uses it (`ulvbootlabs` subcommands
that read the kit, the tests, `make setup`), so a missing or wrong kit stops everything at once with one line
that starts `nokit:` instead of failing later, deep inside a tool run.

    PYTHONPATH=src python3 -m ulvbootlabs.kit     (stdlib only; exit 0 with the kit, 2 without)
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

from . import tech

CORNER_SECTIONS = ("tt", "ss", "ff")  # the corner sections of SPICE_LIB the benches read (tech.ALL_CORNERS)


def required() -> list[Path]:
    """The kit files the project reads, in the order they are checked (tech.py points at all but the last)."""
    return [tech.MAGICRC, tech.NETGEN_SETUP, tech.KLAYOUT_DRC, tech.SPICE_LIB, tech.KIT_GDS,
            tech.SPICE_LIB.parent / "continuous" / "models_fet.spice"]


def _root() -> str:
    env = os.environ.get("PDK_ROOT")
    return f"PDK_ROOT={env!r}" if env is not None else f"PDK_ROOT is not set (default {tech.PDK_ROOT})"


def problem() -> str | None:
    """None when the kit is there; otherwise the `nokit:` line naming PDK_ROOT and the first thing missing."""
    for f in required():
        if not f.is_file():
            where = "there is no folder" if not tech.PDK.is_dir() else "so this is not the sky130A kit the project knows:"
            return f"nokit: {_root()}: {f} is missing ({where} {tech.PDK})"
    try:
        text = tech.SPICE_LIB.read_text(errors="replace")
    except OSError as e:
        return f"nokit: {_root()}: {tech.SPICE_LIB} cannot be read ({e.strerror})"
    for lib in CORNER_SECTIONS:
        if not re.search(rf"^\.lib\s+{lib}\s*$", text, re.M):
            return f"nokit: {_root()}: {tech.SPICE_LIB} has no `.lib {lib}` section"
    return None


def check() -> bool:
    """Print the `nokit:` line and return False when the kit is not there; True (silent) when it is."""
    why = problem()
    if why:
        print(why, flush=True)
    return why is None


def main() -> int:
    if not check():
        return 2
    print(f"kit: {tech.PDK} ok ({len(required())} files, corners {' '.join(CORNER_SECTIONS)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
