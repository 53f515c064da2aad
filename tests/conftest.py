import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# put the project root on sys.path, because pyproject.toml sets no pythonpath for pytest
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def home(tmp_path):
    folder = tmp_path / "home"
    folder.mkdir()
    return folder
