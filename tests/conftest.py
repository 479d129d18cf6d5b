import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def built():
    """A file that the build stages of make test leave, or a failure that names it."""
    def check(path: Path) -> Path:
        if not path.exists():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run the build stages of `make test` first")
        return path
    return check
