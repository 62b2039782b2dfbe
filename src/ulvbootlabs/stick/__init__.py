"""Text stick diagrams: the documented format is docs/stick-format.md."""
from .parse import SYMBOLS, Pin, Stick, StickError, parse, parse_text

__all__ = ["SYMBOLS", "Pin", "Stick", "StickError", "parse", "parse_text"]
