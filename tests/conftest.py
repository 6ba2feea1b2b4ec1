import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
for folder in ("benches", "tools", "model"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    """model/karlin.va compiled once for the tests that simulate it."""
    import bench
    return bench.compile_model(tmp_path_factory.mktemp("model"))
