import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in ("benches", "tools", "model"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))
