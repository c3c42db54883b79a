from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZED = ROOT / "circuits" / "ueno_vref" / "sized.toml"


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def sized_path():
    return SIZED
