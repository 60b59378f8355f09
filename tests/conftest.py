# ==============================================================================
# conftest.py    kit conventions shared by the test modules
# ==============================================================================

import pytest

from tandem_wave import kit
from tandem_wave.cells import CELLS


# reading the three kit Liberty files takes seconds, so every module shares one read
@pytest.fixture(scope="session")
def kit_conventions():
    return kit.build_conventions(list(CELLS))


@pytest.fixture(scope="session")
def conventions(kit_conventions):
    return kit_conventions
