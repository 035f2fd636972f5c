# ----------------------------------------------------------------------------
# conftest.py: import paths and threads for the measurement tests
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

for folder in (Path(__file__).resolve().parent.parent, Path(__file__).resolve().parent):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

# One BLAS thread in this process and in every script it starts, because the
# tables are small and extra threads only spin on other cores
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")
