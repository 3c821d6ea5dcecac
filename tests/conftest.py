# ============================================================================
# conftest.py   shared fixtures of the unit tests
# ============================================================================

from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def small_lut():
    return CASES / "lut_small"
