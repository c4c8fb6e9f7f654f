import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import make_cases  # noqa: E402


def pytest_sessionstart(session):
    make_cases.main()
