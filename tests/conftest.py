"""Shared test setup."""

import sys
from pathlib import Path

# Put the work tree first on the import path, so that a bare pytest run from
# any folder tests this checkout's wadtile and not an installed copy.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
