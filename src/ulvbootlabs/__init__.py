"""ulvbootlabs: a near-threshold SKY130 standard-cell library and graded layout labs."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
