# ---------------------------------------------------------------------------
# conftest.py  puts python/ on the import path
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

PYTHON = Path(__file__).resolve().parent.parent / "python"
if str(PYTHON) not in sys.path:
    sys.path.insert(0, str(PYTHON))
