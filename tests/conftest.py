import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_cases  # noqa: E402


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """The synthetic raw files, written once a session by tests/cases/make_cases.py."""
    folder = tmp_path_factory.mktemp("cases")
    make_cases.main(folder)
    return folder
