# ==============================================================================
# conftest.py    shared kit and case folder
# ==============================================================================
from pathlib import Path

import pytest

from tarn_sizer.kit import Kit


@pytest.fixture(scope="session")
def kit():
    return Kit("ihp-sg13g2")


@pytest.fixture(scope="session")
def cases():
    return Path(__file__).parent / "cases"
