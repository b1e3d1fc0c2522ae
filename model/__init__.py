import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# the benches' own measurement code (mixedmode, rf) defines the figures that the model is held to
sys.path.insert(0, str(ROOT / "benches"))
