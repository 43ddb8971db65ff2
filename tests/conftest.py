"""Shared test fixtures."""

import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402


@pytest.fixture(scope="session")
def cases():
    return make_cases.write_cases(CASES)
