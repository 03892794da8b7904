import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return CASES


def needs_ngspice():
    return pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
