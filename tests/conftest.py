# Shared test fixtures

import pytest

from amtail import kit as kits
from amtail import spec as specs


@pytest.fixture(scope="session")
def spec():
    return specs.load()


@pytest.fixture(scope="session")
def kit(spec):
    return kits.Kit(spec["corner"]["tt"])
