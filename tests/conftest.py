import pathlib

import pytest


@pytest.fixture
def cases():
    return pathlib.Path(__file__).parent / "cases"
