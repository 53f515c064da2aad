import sys
from pathlib import Path

# KLayout's own Python starts without the project on its path
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from plmuller.pcell.library import library  # noqa: E402

library()
