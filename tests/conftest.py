"""Shared test setup."""

import os
import sys
from pathlib import Path

# Hold numpy's BLAS to one thread, since the sizing sections' small matrices
# run far slower on many threads of a loaded machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

# Put the work tree first on the import path, so that a bare pytest run from
# any folder tests this checkout's wadtile and not an installed copy, and
# the interpolator's folder, so that its sizing script and analyses import
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "designs" / "interpolator"))
sys.path.insert(0, str(ROOT))
