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


@pytest.fixture(autouse=True)
def built_views(request):
    # tests marked built run after `make` in a pass of their own, and fail rather than skip
    if request.node.get_closest_marker("built"):
        missing = [path for path in ("build/extracted/c2_1.spice", "build/char/c2_1", "build/views/lib")
                   if not (ROOT / path).exists()]
        if missing:
            pytest.fail(f"{', '.join(missing)} not built; run `make` first")
