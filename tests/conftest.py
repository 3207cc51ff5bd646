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


# Corners, kit models and sizing inputs that the sizing sections' tests share
import pytest  # noqa: E402
import tomllib  # noqa: E402

from wadtile import models  # noqa: E402


@pytest.fixture(scope="session")
def corners():
    return models.read_corners(ROOT / "signoff" / "interpolator.limits.toml")


@pytest.fixture(scope="session")
def kit():
    return models.Kit()


@pytest.fixture(scope="session")
def inputs():
    return tomllib.loads((ROOT / "designs" / "interpolator" / "sizing.toml").read_text())
