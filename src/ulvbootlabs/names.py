"""Text that leaves a user's file for a tool: names are plain identifiers, and every word a script is built from is
quoted for Tcl, so that no text of a stick diagram, a cell.toml or a submission folder is ever evaluated.

- `NAME`: a cell or pin name is an ASCII identifier (a letter or '_', then letters, digits, '_'), at most
  NAME_MAX characters. SPICE, Liberty, LEF, Verilog and Tcl all take it as one plain word.
- `tcl(value)`: one Tcl word whose value, after Tcl's substitutions, is the text of `value` exactly: characters
  outside a small safe set are backslash-escaped; control characters (a newline would end the command) are refused.
- `Script`: a fragment of Tcl that this package wrote itself (its own words already quoted); a template puts it in
  as it is. Everything else a template gets is quoted.
"""
from __future__ import annotations

import re
import string

NAME_MAX = 64
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
SAFE = frozenset(string.ascii_letters + string.digits + "_-+./:,=@%")


def name_problem(text: str) -> str | None:
    """Why `text` cannot be a cell or pin name (None when it can)."""
    if not isinstance(text, str) or not text:
        return "a name must not be empty"
    if len(text) > NAME_MAX:
        return f"a name has at most {NAME_MAX} characters (this one has {len(text)})"
    if not NAME.fullmatch(text):
        bad = next((c for c in text if not (c.isascii() and (c.isalnum() or c == "_"))), None)
        what = f"character {bad!r}" if bad is not None else "a leading digit"
        return (f"{text!r} is not a plain name ({what}): use ASCII letters, digits and '_', "
                "starting with a letter or '_'")
    return None


class Script(str):
    """Tcl this package wrote (its words quoted with `tcl`): a template inserts it unquoted."""


def tcl(value) -> str:
    """`value` as one Tcl word that Tcl reads back as exactly str(value), never substituted or split."""
    if isinstance(value, Script):
        return str(value)
    text = str(value)
    if not text:
        return "{}"
    bad = [c for c in text if ord(c) < 32 or ord(c) == 127]
    if bad:
        raise ValueError(f"control character {bad[0]!r} in {text!r}: it cannot be part of a Tcl word")
    return "".join(c if c in SAFE else "\\" + c for c in text)
