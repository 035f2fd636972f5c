# ----------------------------------------------------------------------------
# conftest.py: import paths for the measurement tests
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

for folder in (Path(__file__).resolve().parent.parent, Path(__file__).resolve().parent):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
